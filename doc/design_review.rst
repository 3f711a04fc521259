Design review
=============

The plan was reviewed before design work by readers who had no part in it, each hunting one kind of
fault with worked cases. A second reading of the plan added the SAR sampling case (S1), and a
review of the landed netlists and testbenches added D1 to D7. Each finding below holds for the
plan or the netlists it names, and the design carries the fix. The last column names the test or
run that covers the case; a run that has not been made yet is marked as pending and is listed in
``signoff/pending``.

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
