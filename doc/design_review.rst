Design review
=============

The plan was reviewed before design work by readers who had no part in it, each hunting one kind of
fault with worked cases. A second reading of the plan added the SAR sampling case (S1), and a
review of the landed netlists and testbenches added D1 to D7. Each finding below holds for the
plan or the netlists it names, and the design carries the fix. The last column names the test or
run that covers the case; a run that has not been made yet is marked as pending and is listed in
``signoff/pending``.

The class-AB redesign of the OTA and its bias block was reviewed afterwards by a reader who had
no part in it, on the schematic. The vbcm follower loop was worked with its loop gain broken at the
follower's gate, a current kick and a clocked deck of two OTAs with their switched-capacitor CMFB.
The replica's tracking and the vcmi window were read at the four corners and at 85 C on the fast
process at both supplies, and the output common mode and offset under mismatch from a 5 mV VT
shift on each device of the OTA and the bias block and from ``offset`` with 50 samples.
``startup`` and ``settling`` were run at ss_1p08V_85C and ``output_stage`` at typical. The
followers keep at least 90 mV and the shunts 114 mV above saturation at the four corners, the
bias block has no zero-current state because every PMOS diode is fed by an NMOS copy of ibias,
and ``startup`` meets its rows (0.14 mV clocked common-mode error, 4.6 us). In the SAR window at
ss_1p08V_85C the PMOS cascode falls to 53.5 mV against a saturation voltage of 135 mV, which the
pending ``stack_margin`` entry already covers, and ``settling`` reads 98.0 ns. The slew test's
peak current is held for about 21 ns, not a spike. The drawn OTA, noise and THD were not worked.
D12 to D15 come from that review. The fixes of D12 (the first of the two sizings) and D14 are
made, D13 is stated in the design notes, and D15 is settled in the pending list.

The plan of the parts beyond the specification (the corner code, power-down, the second section
and the drawn blocks) was read by a reviewer who had no part in it, against the netlists as
built, and P1 to P5 come from that reading. The fixes of P1, P2, P4 and P5 are built with the
corner code and power-down; P3 belongs to the second section, which is not built yet, and stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both integrators integrate in p2 from charges sampled in p1, so the loop holds two delays
       and is not LDI. The LDI ratios (b = c = 0.063, d = 0.089) give -2.58 dB at 20 kHz with
       ideal parts, outside -3.0 +- 0.4 dB.
     - blocker
     - Ratios for the two-delay loop, d = 0.0975 and b c = 0.00415, with Cin = Cfb.
     - ``tests/meas/coeff.test`` (-3.00 dB and -2.58 dB known answers), ``response`` at every
       corner
   * - R2
     - A damping capacitor of 1.4 units can't be drawn from identical units.
     - blocker
     - Integrators scaled apart: CI1 = 41, Cin = Cfb = 3, Cd = 4, CI2 = 53, Ca = 3 units
       (-3.02 dB).
     - ``tests/meas/coeff.test`` reads the unit counts from the top netlist, ``response``
   * - R3
     - Clearing Cd to 0 V pumps the input common mode of integrator 1 out of the FVF window.
     - serious
     - Cd is cleared to vcm (bottom plate) and vcmi (top plate) in p1, as every switched
       capacitor is.
     - The row ``vg_cm`` of ``startup`` at every corner (D2); the follower and shunt margins
       at every corner are printed by the design-time ``margins`` testbench
   * - R4
     - Sized for the SAR phase, the OTA crosses over at 120 to 200 MHz in the lightly loaded
       phases, where the mirror and FVF poles leave about 22 degrees.
     - blocker
     - Gm and a fixed MIM load on each output chosen so every integrator in every phase crosses
       over at 31 MHz or less; the output copy ratio B is 0.75.
     - ``loop_dm`` (four cases) at every corner, ``settling`` at every corner
   * - R5
     - The cmfb node and the virtual grounds touch only capacitors and gates, so AC and DC
       benches have no valid operating point.
     - serious
     - cmfb is an OTA port. The loop and offset benches give it, and the virtual grounds, a DC
       path that reproduces the refreshed charge and holds the inputs at vcmi.
     - ``offset`` reads below 0.1 mV with no mismatch at every corner; a 2 mV VT shift on one
       input device read back as 1.00 mV in a hand run on the first sizes, not repeated since.
       ``make r5-check`` compares ``loop_dm``'s operating points with a clocked ``startup`` run;
       it misses the 1 mV (pending)
   * - R6
     - Hold left the OTA input common mode unset, and start-up from the supply rail took 37 us.
     - blocker
     - During hold each virtual ground is switched to vcmi and the two outputs of each
       integrator are shorted; rst_n holds the sequencer from power-up.
     - ``startup`` from both rails at every corner
   * - R7
     - No fixed vcmi keeps the FVF saturated at both ss 1.08 V and ff 1.32 V.
     - serious
     - vcmi is VDD less a replica of the shunt and the follower.
     - ``offset`` prints the saturation margins of the FVF devices at every corner
   * - R8
     - The SAR kick cuts off a follower, and copying the shunt current into the sourcing side
       makes a 5 uA common-mode step.
     - serious
     - Each output sources a PMOS copy of the same diode current that the other output sinks, so
       the copies' common mode cancels; a fixed current and the CMFB sink set the common mode.
     - ``settling`` prints the peak output common-mode change (``cm_peak_mv``) and the least
       drain-source voltage of each device of OTA2's output stacks during the window
       (``source_vds_min_mv``, ``cascode_vds_min_mv``, ``ncascode_vds_min_mv``,
       ``sink_vds_min_mv``), to be read against the saturation voltages that ``margins`` prints
   * - R9
     - The SC CMFB leaves a static common-mode error of about 8 mV.
     - serious
     - vbcm comes from a replica of one output branch, copy chain included.
     - ``startup`` prints the final output common mode against vcm (``cm1_err_mv``,
       ``cm2_err_mv``)
   * - R10
     - The CPU budget of the sign-off run was short by a factor of two to four.
     - serious
     - Steps at the release of hold, the tone from time zero, the sequencer's RTL co-simulated
       in place of its standard cells, runs in parallel.
     - The 20-cycle record in ``doc/design_notes.rst``; ``make times`` prints each run's time in
       CI
   * - R11
     - The offset budget weighted its contributors wrongly.
     - minor
     - Weights rebuilt; FVF sinks at gm/Id of 5 on 20 um2, long mirrors.
     - ``offset`` with 50 samples
   * - R12
     - The settling bench was undefined.
     - minor
     - outp - outn against 0.1% of its value at the end of p1, after the SAR gate closes.
     - ``tests/meas/settle.test`` (both directions, ringing), ``settling``
   * - R13
     - Wide single-finger devices don't scale in the installed models.
     - minor
     - Every device has w/ng of 5 um or less.
     - The note in ``doc/design_notes.rst``
   * - R14
     - A step from zero lets offset into the DC gain.
     - minor
     - The response step goes between two levels and the fit carries a constant.
     - ``tests/meas/biquad.test`` (constant offset on a known step)
   * - S1
     - The SAR saw only clk, so it would track while clk is high. If it closes just before p2
       opens, integrator 2 loses 3.4% of its state a cycle and the DC gain falls by about 5 dB.
     - serious
     - The clock generator drives a top-level ``sar`` output that rises after p2 has opened and
       falls before p2 closes again. Every whole-circuit testbench drives its SAR gate from it.
     - The rows ``sar_window``, ``nonoverlap`` and ``bottom_plate_delay`` of the ``clkgen``
       testbench at every corner; ``response``, ``settling``, ``function`` and ``supply`` drive
       their SAR gate from ``sar``
   * - D1
     - The output common mode moved with mismatch (13.1 mV sigma over 50 samples at typical,
       -32.9 to +21.1 mV), because every copy's current error was divided by the gm of the
       2 um / 4 um CMFB sinks (26 uS, below every copy's), in the OTA and in the vbcm replica.
     - serious
     - The fixed PMOS source and the CMFB sink of each branch, and of the replica, carry 10 uA
       instead of 2.5 uA, on 32 um / 1 um and 24 um / 2 um devices, and the NMOS output cascodes
       are twice as wide to keep the sinks saturated. No block or loop changes, so the
       architecture stands. The sigma is now 1.85 mV and the offset sigma 1.34 mV, for about
       37 uA more supply current.
     - The row ``out_cm_mismatch`` (mean plus and minus three sigma within 10 mV, 50 samples at
       typical) of ``offset``
   * - D2
     - ``startup`` ended before hold fell, so the virtual-ground common modes it printed were
       tied to vcmi by the reset switches, and the R3 coverage was void.
     - serious
     - ``startup`` runs 20 cycles past the release of hold and prints each integrator's largest
       virtual-ground distance from vcmi at the phase ends, and the least and greatest
       source-drain voltage of the four followers there.
     - The row ``vg_cm`` (at most 10 mV) at every corner. A hand run at ss_1p08V_m20C with Cd's
       top plate cleared to vcm read 12.9 and 177.8 mV against 1.4 and 2.1 mV
   * - D3
     - ``settling`` judged the output against its own end value at tolerances the size of the
       0.1% band.
     - minor
     - ``settling`` prints the output held before the SAR connects and its difference from the
       end value. A reltol = 1e-5, chgtol = 1e-17 run is recorded against the sign-off settings.
     - ``doc/design_notes.rst`` (simulator settings), ``settling`` at every corner
   * - D4
     - Each flipped voltage follower is a local loop whose stability no testbench showed.
     - serious
     - The ``fvf`` testbench breaks each follower loop at the shunt's gate, found by its nets
       in the netlist that is simulated, and reads its phase margin with a Tian probe.
     - The row ``fvf_pm`` (at least 45 degrees) at every corner
   * - D5
     - The OTA's DC gain falls with output swing, and the model's THD will rest on that curve.
       ``dc_gain`` read -0.054 and -0.042 dB at the 1.08 V corners against +0.003 dB elsewhere.
     - minor
     - The ``ota_gain`` testbench prints the gain at rest, at +-0.4 V and at +-0.6 V at every
       corner and writes the whole curve for the model.
     - ``ota_gain`` at every corner; the cause of the low ``dc_gain`` is in
       ``doc/design_notes.rst``
   * - D6
     - The kit's Magic cap_cmim generator limits w and l to 30 um and only warns, so a 33 um
       load capacitor can't be drawn as one device.
     - minor
     - Each output load is two 23.35 um units in the schematic and the layout.
     - LVS of the drawn OTA
   * - D7
     - ``clkgen`` loaded ``sar`` with 150 fF where the bench SAR's gates add up to about
       330 fF, and the README did not say that rst_n is asserted at power-up.
     - minor
     - ``clkgen`` loads ``sar`` with the bench SAR of the filter testbenches. The README states
       the reset.
     - The rows ``sar_window``, ``nonoverlap`` and ``bottom_plate_delay`` at every corner
   * - D8
     - In the slew loop at typical the input devices reached 105.5 uA, 9.4 times rest, but the
       output stacks delivered 44.8 uA sinking and 37.1 uA sourcing a side against 79 uA of
       static current. The model's ``slew_ua`` and the datasheet's C_LE used the differential
       slope and the OTA's own load.
     - serious
     - OTA resized (27.7 uA at typical): copies in weak inversion at rest, wide cascodes in the
       copy paths, two load units a side. ``slew_ua`` is the current a side, and C_LE leaves
       out the OTA's own load units.
     - The rows ``slew_ratio`` (every corner), ``slew_ratio_typ`` and ``ota_static`` of
       ``output_stage``; ``make compare`` against a class-A folded cascode
   * - D9
     - The output stacks left saturation at full scale (7 mV for xmpsp at +0.4 V, typical), and
       no testbench probed them against their saturation voltage.
     - serious
     - Copies and fixed sources in weak inversion, cascode biases moved. ``margins`` probes the
       copy and fixed sources and both cascodes of each side; ``settling`` prints its window's
       least drops.
     - The row ``stack_margin`` of ``output_stage``, every device of both stacks at rest and at
       +-0.4 V, every corner. It misses at the two ss_1p08V corners, out of reach at that
       supply (pending)
   * - D10
     - The vbcm replica's output sat at vbcm, not vcm, so its cascodes did not see the OTA's
       drain voltages, and the static output common mode missed 10 mV at ff_1p08V_85C.
     - serious
     - An NMOS follower holds the replica's output near vcm and shifts it down to vbcm.
     - ``out_cm_mismatch`` at every corner, and ``out_cm_clocked`` and ``out_cm_clocked_int1``
       on the clocked start-up's final common mode at every corner; the crossings' run in
       ``doc/design_notes.rst``
   * - D11
     - ``dc_gain_sar`` quoted a schematic run at 1 fC that read 0.026 dB low against its tight
       reference, and the offset stretch figures were explained by per-finger draws.
     - moderate
     - The long record runs as ``make dc-gain-sar`` on the extracted OTA at the testbench's
       tolerance, with and without the SAR. The offset figures are stated as 50-sample
       estimates with about 10% standard error.
     - ``make dc-gain-sar``; ``offset`` at typical
   * - D12
     - The vbcm follower loop (xmcmr, the replica's cascodes, xmsfr) has 3.5 to 5.4 degrees of
       phase margin at the four corners (10.8 at ff_1p08V_85C), crossing over at 23 to 37 MHz.
       Its dominant pole should be at cr, but the 0.49 pF of xcvbcm sits on the follower's output,
       which has about 60 kohm at 0.85 uA, while cr has only device capacitance. At typical a
       100 nA kick into cr rings at 28 MHz and loses 22% a cycle, and in a clocked deck with two
       OTAs every p1 edge rings vbcm by 4.0 mV peak to peak, still 0.37 mV off at the end of p1
       (0.07 mV of output common mode). No testbench shows this loop.
     - serious
     - A 30 um x 30 um MIM from cr to vss and four times the follower current (xmsfk 8 um / 10 um
       in two fingers, xmsfr 4 um / 1 um), about 2.5 uA more, give 59.4 to 63.6 degrees at the
       four corners and ff_1p08V_85C. Eight times (xmsfk 16 um in four fingers, xmsfr 8 um in
       two) gives 70.5 to 73.4 degrees.
     - ``vbcm_loop`` breaks the loop at xmsfr's gate, with the filter's two OTAs on vbcm in
       phase 1, and the ``vbcm_pm`` row holds its phase margin at 45 degrees or more at every
       corner, as ``fvf`` does for the followers
   * - D13
     - The redesign raises the offset sigma of the schematic OTA from 1.34 to 1.76 mV
       (``offset`` with 50 samples at tt_1p20V_27C; 1.77 mV at ff_1p08V_85C). That is within
       one and a half standard errors (10% each) of the 2 mV row, and the design notes leave
       the offset out of the sizing runs. At typical, 5 mV VT shifts put the NMOS diodes
       (6 um / 0.75 um) at 0.81 mV each, the mirror copies xmnm at 0.42 mV, the sink copies
       xmns at 0.40 mV, the followers and input devices at 0.27 to 0.28 mV and the PMOS diodes
       at 0.21 mV of input offset per VT sigma, 1.62 mV in all.
     - moderate
     - Twice the width of the NMOS diodes and their copies at the same length takes their share
       down by a factor of 1.4 and the total to about 1.3 mV, at the cost of the mirror pole,
       which ``loop_dm`` must then show. Otherwise state the figure and its error in the design
       notes.
     - ``offset`` with 50 samples at typical and at the crossings; ``loop_dm`` at every corner
   * - D14
     - The replica's output cr is not held near vcm. It is vbcm plus the follower's gate-source
       voltage, from 0.363 V (ff_1p08V_85C) to 0.700 V (ss_1p08V_m20C). At 85 C on the fast
       process (1.08 and 1.32 V) the replica's NMOS cascode xmncr is 38 to 41 mV and the
       follower's sink xmsfk 63 mV below saturation. The static output common mode still tracks
       (-0.72 mV at ff_1p08V_85C, -0.81 mV at ff_1p32V_85C, no mismatch), because the cascodes'
       sources stay within 15 mV of the OTA's. Of the 2.5 mV common-mode sigma at typical, 2.1 mV
       comes from the replica (xmnsr 1.31 mV, xmnmr 1.28 mV), and the follower and its sink add
       at most 0.011 mV.
     - minor
     - The bias block's comment states what holds: the cascodes shield the sinks, so cr need not
       sit at vcm. The replica's cascodes and xmsfk go into ``margins``.
     - ``margins`` at every corner and crossing, with the bias block's xmncr, xmpcr and xmsfk
   * - D15
     - The pending entry ``crossing_out_cm`` quotes the signed-off OTA (-14.5 and -10.1 mV). On
       the redesign ``out_cm_mismatch`` reads -9.20 mV at ff_1p08V_85C and 8.30 mV at
       ss_1p08V_85C_bcs (``offset`` with 50 samples, schematic), which meets the row.
     - minor
     - Rerun ``make crossings`` on the extracted OTA, then correct or remove the entry.
     - ``make crossings``
   * - P1
     - The run-time budget could not hold the new testbenches. The run needed 7,370 s, the
       cascade's ``response`` and ``settling`` at four corners would add about 3,900 s, and a
       10 kHz tone over a period after its ready would cost 1,300 to 1,600 s, over the 900 s
       that one run may take.
     - serious
     - The ceiling is 9,900 s of ngspice time (30 minutes on 8 cores). Every new testbench is
       costed by a measured run before its row is committed, the cascade's longest record is
       carried by the model and a response run from reset, and savings come from the length and
       settings of the testbenches.
     - ``make times`` in CI; the measured cost of each new testbench in the design notes
   * - P2
     - Slow codes cannot be shown by whole-circuit transistor runs. Hold at code 7 is 6,144 clk
       periods (3.07 ms), and a 150-cycle response costs 465 to 675 s at code 3 but 4,060 to
       7,900 s at code 7.
     - serious
     - Whole-circuit transistor runs at codes 0 to 3 only. Codes 4 to 7 are shown by a block
       testbench of one section with its OTAs, bias block and clock generator, a slow clock
       from a divider of kit cells and its state set by .ic, whose leakage the model takes.
     - ``code3_response`` and ``code3_dc_gain`` at ss_1p08V_85C; ``code7_offset_shift`` and
       ``model_codes`` of ``codes`` at every corner
   * - P3
     - One ready count is too early for the fourth-order cascade. The high-Q pole's radius is
       0.976 a cycle, so its natural response is still 0.245% at the 176th cycle after hold and
       falls below 0.1% only at the 273rd, beyond an 8-bit count.
     - serious
     - ``olobiquad4`` raises ready at least 288 fclk cycles after hold with a 9-bit count, and
       ``olobiquad`` keeps 176.
     - pending: the second section is not built
   * - P4
     - Power-down left a supply path and claimed to hold vcmi. With the bias off the vcmi
       replica's diodes keep charging vcmi, while shunt, input device and NMOS diode conduct
       with no bias line in the path.
     - moderate
     - vcmi is pulled to vdd in power-down, which turns every follower and input device off, and
       is not claimed to be held. Wake-up pulls it back inside hold, with a vcmi replica of four
       times its fingers so that it returns in time from outputs that leaked to vss.
     - ``pd_current`` 2 us and 100 us after pd rises, and ``wake_cm`` and ``wake_vg`` from a
       wake-up with vcmi at vdd, at every corner; the planted fault that pulls vcmi to vss
   * - P5
     - The droop budget measured the wrong effect. Leakage into a virtual ground sees a fixed
       voltage, so it adds a fixed charge each cycle, an output offset rather than a gain error,
       about 3.0 mV for 40 uV of droop a phase, growing with 2^fsel and with temperature.
     - moderate
     - The budget is an output offset shift of at most 1 mV from code 0 to code 7, with gate
       tunnelling counted and the cmfb node as its worst case.
     - ``code7_offset_shift`` of ``codes`` at every corner
