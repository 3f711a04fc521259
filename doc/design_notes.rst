Design notes
============

Device scaling
--------------

A single finger wider than about 10 um does not scale in the installed PSP models. At VSG = 0.6 V,
VDS = 0.6 V and L = 1 um, a 40 um one-finger PMOS carried 19.8 uA against 106 uA for ten 4 um
fingers, and the one-finger NMOS carried 1.20 mA against 0.87 mA (38% more). Every device of the
design therefore has w/ng of 5 um or less. The check is a hand operating point at tt_1p20V_27C,
run once.

Design failures
---------------

Each entry gives what failed, its cause and the fix. Its figures are from the schematic, from
ngspice runs of the project's testbenches (``signoff sim``) or of hand decks made while designing,
at typical unless a corner is named.

Copies of the class-AB currents did not cancel
   At rest the PMOS copy in an output branch carried 7.37 uA against 6.08 uA for the NMOS copy,
   so the outputs' common mode moved with the input. The NMOS copy that feeds the PMOS diode sat
   at 0.75 V of drain against 0.38 V on its own diode. Both mirror paths are now cascoded, so
   every copy sees the drain voltage of its reference (5.26 uA against 5.23 uA).

Static common-mode error of the vbcm replica
   A replica built straight from the bias current left 12.5 mV of static output common-mode
   error. The replica now builds its PMOS copy from a copy of the OTA's NMOS diode, as the OTA
   does, and the error is about -1 mV at every corner.

vcmi at the edge of the follower's window
   A shunt replica at the shunt's own current density put vcmi within 17 to 34 mV of the
   follower's saturation edge, and a square 4 um replica moved it the wrong way. A wide,
   low-density shunt copy (w = 20 um, l = 1 um) centres vcmi in the window. With the installed
   models the window at ss_1p08V_m20C is about 0 to 0.34 V, so vcmi sits at 0.15 V there, well
   below the 0.37 V that the plan estimated.

Bias currents 28% high
   Chained short-channel mirrors at unequal drain voltages gave I0 = 6.4 uA instead of 5 uA.
   Long mirrors and cascoded PMOS copies restore it.

PMOS cascode of the diode leg in triode
   vbpc was too low for the cascode in the mirror's diode leg. The vbpc diode is now w = 1 um,
   l = 2 um.

Offset sigma of 2.78 mV
   The 4 um2 NMOS diodes and 2 um2 copies weighed 0.56 and 0.29 against the input. Mirrors of
   L = 2 um, gm1 raised to 184 uS and long CMFB sinks brought the sigma to 1.17 mV over 50
   samples. This cost phase margin in the lightest phase, which went from 74 to 62 degrees.

Kit devices instantiated with an m prefix
   The kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits, so an m prefix stops ngspice with
   "could not find a valid modelname". Every device is instantiated with an x prefix.

The sequencer dominates the CPU time
   The first whole-circuit runs took about 18 s of CPU a clock cycle, far above the plan's 2 to
   4 s. Removing the sequencer's 528 transistors cut a 2 us run from 30.5 s to 6.2 s, so the
   standard cells cost about 80% of the time. A 20-cycle run of the top deck at typical from
   power-up, with the standard cells, gear integration, reltol = 1e-3 and a 5 ns step cap, took
   164.6 s of CPU for 4798 accepted and 1322 rejected time points and 28819 iterations (8.2 s a
   cycle, hand run with other simulations sharing the machine).

Saturation margins at the slow corners
   With the first sizes the FVF sink had 8 mV of margin at ss_1p08V_85C and the CMFB sink 5 mV
   at ss_1p08V_m20C, both narrow devices at high overdrive. Both are now twice as wide, which
   leaves their share of the offset unchanged, and their margins are at least 34 mV at every
   corner.

Settling time constant of 17.9 ns at ss_1p08V_85C
   With the real switches and the SAR's bench gate in the loop, OTA2 crossed over at 8.9 MHz in
   the SAR phase. The output copy ratio B went from 0.5 to 0.75, the NMOS mirrors from L = 2 um to
   1.5 um to move their poles out, and the fixed output load from 24 um to 33 um square to keep
   the light phases near 30 MHz. The crossover is now 11.1 MHz there (14.3 ns), the offset sigma
   rose from 1.17 to 1.39 mV, and two OTAs with the bias draw 171.5 uA at typical. Mirrors of
   L = 1 um gained 6 degrees but raised the offset sigma to 1.83 mV.

Loop benches without switches
   The first loop benches modelled each integrator with lumped capacitors and no switches, which
   leaves out the 8 to 45 kohm of the transmission gates in series with the sampling capacitors.
   The loop benches now instantiate the top's own network subcircuit (arrays, switches and wire
   loads) and hold each switch in its phase. The real switches cost at most 1 degree.

Time step too small at clock edges
   Whole-circuit runs with the sequencer's standard cells stopped at random clock edges, 0.3 ns
   into the edge, with "timestep too small" at node clk, vcm or rst_n, from 1 us to 65 us into
   the run. Gear or trapezoidal integration, reltol of 1e-3 or 1e-4, gmin = 1e-10,
   pivrel = 0.1, KLU, itl4 = 50, vntol = 50 uV with rshunt = 100 Gohm, a smooth clock source,
   2 ns edges, wire capacitance on clk, vcm and every net of the sequencer, and removing the
   series resistor of the MIM model each still stopped somewhere, most of them within 20 us.
   The same testbench without the standard cells ran cleanly. A run from a computed operating
   point (no uic, supplies on from the start) and a run with the sequencer's clock behind a kit
   buffer each went 30 us where the reference run stopped at 3.75 us. The whole-circuit
   testbenches therefore run the sequencer's RTL compiled by Icarus in ngspice's d_cosim, with
   kit buffers (sg13g2_buf_1) on its inputs and outputs, so the logic acts in every run.
   Removing the 528 transistors also cut the CPU time a cycle by about 2.3 times. The runs with
   the cells that followed are described under "The sequencer on its cells".

Sequencer counting twice as fast in co-simulation
   The first whole-circuit runs with the co-simulated sequencer released hold 11.5 us after the
   synchronised release instead of 24 us. The input bridge had an unknown band between its two
   thresholds, so every clock edge went 0, X, 1 in the RTL and counted as two rising edges. The
   bridge now has one threshold at half the supply. A co-simulation of the sequencer alone at
   typical then gave hold falling 48.0 cycles after the synchronised release and ready rising
   176.0 cycles after that.

Output common mode moving with mismatch
   Over 50 mismatch samples at typical the output common mode of the OTA sat 13.1 mV (sigma)
   from vcm, -32.9 to +21.1 mV. The CMFB sinks (2 um / 4 um at 2.6 uA, gm of 26 uS) had less
   gm than any copy in the branch (59 to 103 uS), so each copy's current error reached the
   output common mode amplified, in the OTA and in the single-branch vbcm replica alike (vbcm
   alone had 11.9 mV of sigma). The fixed PMOS source and the CMFB sink of each branch and of
   the replica now carry 10 uA (32 um / 1 um and 24 um / 2 um). Over the same 50 samples the
   sigma is 1.85 mV (mean minus three sigma -8.1 mV), the offset sigma 1.34 mV, and each OTA
   draws about 15 uA more (``signoff sim`` of ``offset`` at tt_1p20V_27C, schematic).

NMOS copy sinks at the edge of saturation
   The higher branch current raised the gate-source voltage of the NMOS output cascodes, and
   the copy sinks below them kept only 16 mV above their saturation voltage at ss_1p08V_m20C.
   The cascodes and their replica are now 12 um / 1 um, which leaves at least 63 mV on the
   copy sinks and 103 mV on the CMFB sinks at the four corners (``margins``, schematic).

Start-up testbench ending before hold fell
   ``startup`` stopped at 24 us, before hold fell at about 25.3 us, so the virtual grounds it
   printed were held at vcmi by the reset switches. It now runs to 36 us and judges the virtual
   grounds over the 20 cycles after the release. At ss_1p08V_m20C (rail 0) the two integrators
   read 1.4 and 2.1 mV from vcmi with the followers at 277 to 281 mV of source-drain voltage.
   A hand run with Cd's top plate cleared to vcm instead of vcmi read 12.9 and 177.8 mV, and
   the followers swung up to 471 mV, past the shunt's threshold, so the figure catches the
   fault that R3 describes.

Tables that repeat a time point
   A ``function`` run stopped in its post script because two time points less than 1e-14 s
   apart were written as one time with ten digits. Every whole-circuit testbench now writes
   fifteen digits.

Follower loops with 7 degrees of phase margin
   The ``fvf`` testbench, which breaks each follower loop at its shunt's gate, read 7.0 degrees
   at typical and 5.5 to 9.9 degrees at the crossings on the schematic, with a crossover near
   300 MHz, and a hand AC run showed x1 following the input with 17.6 dB of peaking at 310 MHz.
   The high-impedance node y had only the shunt's small gate and the drains on it, so its pole
   did not dominate the pole at x. A MIM square from each y to vdd now sets the dominant pole.
   A 5 um square gave 47.5 degrees at ff_1p32V_m20C on the schematic but cost the main loop
   4 degrees, which the extracted OTA could not spare. The drawn OTA carries 4 um squares and a
   third load unit on each output. On the extracted OTA this reads 51.0 degrees for the worse
   follower and 60.9 degrees for the worst differential loop at ff_1p32V_m20C (``signoff sim``
   of ``fvf`` and ``loop_dm``), where the extracted OTA without the squares read 31.6 degrees.

DC gain low at the 1.08 V corners
   ``dc_gain`` read -0.062 dB at ss_1p08V_m20C and -0.050 dB at ss_1p08V_85C against
   -0.002 dB at typical. Two causes were separated in hand runs of ``response`` on the schematic
   on 2026-12-23. First, the record ends while the output is still moving, so the fitted DC gain
   is an extrapolation ((b0 + b1 + b2) / (1 + a1 + a2), with a denominator near 0.004), and
   refitting the same record over samples 3 to 58 instead of 3 to 98 moved it from -0.062 to
   +0.014 dB at ss_1p08V_m20C. A copy of the testbench that holds both levels for about seven time
   constants (step at 95.1 us, end at 175 us) gave steady fits of -0.065 dB (ss_1p08V_m20C),
   -0.054 dB (ss_1p08V_85C) and -0.0003 dB (typical). Second, the same long run at
   ss_1p08V_m20C without the bench SAR gave -0.013 dB, which the OTA's gain at the levels reached
   (at least 58.7 dB at 0.1 V) accounts for, and the fit's residual fell from 2.2 uV to 8 nV rms.
   The SAR load therefore causes most of the error at low supply. Its wide sampling gates open
   about when p1 falls, before Cfb's bottom plate is released, which is the likely mechanism but
   was not tested by a run. The longer record would more than double the testbench's time, so
   ``response`` keeps its 75 us record.
   On the class-AB OTA, extracted, the long record at the testbench's tolerance (``make
   dc-gain-sar``, 2026-12-24) reads -0.0147 dB at ss_1p08V_m20C with the bench SAR and
   -0.0094 dB without it (-3.031 and -3.048 dB at 20 kHz), so the SAR now moves the DC gain by
   0.005 dB. The earlier -0.065 dB was read on the previous OTA's schematic at 1 fC, which the
   review found 0.026 dB low against a tight reference.

Reset test racing the clock
   The first reset test asserted ``rst_n`` exactly on a rising clock edge, which is a race in
   Icarus, and it then missed a synchroniser that had lost its asynchronous reset. Reset is now
   asserted and released only in the low phase of the clock, and that fault gives 2 unknown
   outputs.

Hold repair filling the sequencer with delay cells
   The first routed run of the sequencer used the same 0.5 ns clock uncertainty for hold as for
   setup, and hold repair added 32 delay cells for 12 flip-flops. Launch and capture use the same
   clock edge, so the hold uncertainty is 0.1 ns and the repair margin 0.15 ns. The routed block
   then has 18 hold delay cells.

Model strings read with a case statement
   In Icarus 13 a ``case`` on a string read from the settings file stopped the run with
   "%cmp/u operand width mismatch". The keys are compared in an if-else chain instead.

Slew rate read from the 20 to 80% slope
   The average slope of a full-scale step read 21 V/us at typical, which linear settling alone
   gives (tau about 17 ns in that test). The fastest slope of the step shows a plateau of
   24.3 V/us over about 20 ns, which is true slewing, so the model bench takes the fastest slope
   of the slower edge. The output common mode is held, so each side moves at half that slope,
   and half of it times the test's load of one side is the slew current of a side (39.6 uA at
   typical).

OTA input capacitance left out of the model
   The OTA presents about 0.50 pF per side to a differential input at every corner, because each
   input device sees the whole differential input. This is a quarter of CI1 and sets the feedback
   factor (0.79 for integrator 1 in p1, 0.73 in p2), so the model takes it from the
   characterisation.

Class-AB current lost in the output stacks
   In the slew test of the first class-AB OTA (79 uA static) the input devices reached 105 uA,
   but the output stacks delivered only 35.7 uA sourcing and 44.3 uA sinking a side, 0.48 times
   the static current. The copies (3 um / 1.5 um sinks) left weak inversion at a few times their
   rest current, and the cascodes on fixed gates pushed them into triode. The copies now sit in
   weak inversion at rest with room for about 20 times their rest current, and every cascode in
   the copy paths is wide, so its gate-source voltage hardly rises with the current.

Mirror copies collapsing at the peak current
   With the cascode biases moved down for headroom at full scale, the slew ratio fell from 2.41 to
   1.69 at typical. The PMOS mirror diode reached only 31 uA while its NMOS copy was driven with
   90 uA, because the 5 um NMOS cascode above the copy took the headroom. Cascodes of 20 um
   (mirrors) and 40 to 60 um (outputs) brought it back to 2.2 and more.

Light phases with a smaller output load
   With two load units a side instead of three, the first cut crossed over at 45 MHz in the light
   phases at ff_1p32V_m20C with 39 to 43 degrees. The differential voltage at the input devices'
   sources already lagged 31 degrees at 45 MHz, because the follower loop was slow at the lower
   follower current. Followers and input devices at 0.5 um length, NMOS diodes at 0.75 um and an
   output copy ratio of 1.25 gave 61 degrees (schematic).

Follower loops at a lower follower current
   Followers of 32 um / 1 um at 2.6 uA left the follower loops 33 degrees. At 0.5 um length the
   source node carries half the capacitance and the loops have 61 degrees with the same 4 um
   compensation squares.

vbcm replica's output at vbcm
   The replica of an output branch had its sink gate tied to its own output, so its cascodes sat
   at 0.2 to 0.3 V of drain instead of vcm, and the static output common mode missed vcm by
   10.2 mV at ff_1p08V_85C. An NMOS follower now shifts the replica's output down to vbcm, so
   the replica's output sits at 0.36 to 0.71 V over the four corners and ff_1p08V_85C, and the
   OTA's static output common mode is within 0.7 mV of vcm at all five (operating point,
   schematic, no mismatch, sizes of the first cut).

Replica fingers left at the old widths
   The OTA was redrawn with fingers up to 10 um wide (fewer devices in every extracted run),
   while the bias block's replicas of the output branch and the PMOS mirror kept the old finger
   counts. In ``signoff sim`` of ``startup`` at tt_1p20V_27C, rail 1 (2026-12-24) the clocked
   output common mode of both integrators then sat 13.1 and 13.4 mV below vcm at the end of
   the record, and the post refused the run because it never came within 10 mV. The kit's
   threshold voltage moves with a finger's width, so a replica of other fingers no longer
   copies the OTA's branch. With the replicas drawn in the OTA's fingers (xmpsr one finger,
   xmpfr two, xmpcr four, xmncr six, xmcmr four, xmnhr and xmper two, xmpdr one) the same run
   read -0.52 and -0.57 mV. Every replica in ``olobiquad_bias`` now says that it keeps the
   OTA's fingers.

vbcm replica's loop on a testbench
   The ``vbcm_loop`` command testbench moves the gate of the replica's follower xmsfr (found
   by its nets, gate on cr and drain on vdd) onto its own net, puts a Tian probe between cr
   and that gate, and loads vbcm with the filter's two extracted OTAs in phase 1, each held at
   its operating point by DC feedback through 1 GH inductors. ``signoff sim`` of 2026-12-24
   read 55.6, 57.3, 57.5 and 54.1 degrees at tt_1p20V_27C, ss_1p08V_85C, ss_1p08V_m20C and
   ff_1p32V_m20C, crossing over at 6.0 to 10.7 MHz with 46 to 52 dB of loop gain at 1 kHz; a
   first version of the deck, whose OTAs had their CMFB loops open and their outputs up to
   0.28 V from vcm, read 0.7 to 1.4 degrees more. The review's hand runs of the bias block alone read 59.4 to 63.6 degrees. The
   ``vbcm_pm`` row holds 45 degrees at every corner.

SAR gate opened ahead of phase 1
   The SAR gate opens 0.03 to 0.15 ns before p1 falls. A clock generator that drove sar from
   the clock and held back the fall of p1 by 1.4 to 2.9 ns, so that the SAR opens before any
   phase 1 switch, moved ``dc_gain`` from +0.001 to -0.108 dB at ss_1p08V_m20C (extracted
   OTA, ``signoff sim`` of ``response``, 2026-12-24). The gate's opening kicks the output
   while Cfb still samples it, and the kick is not recovered before p1 falls. The gate must
   therefore open after p1 and before p2, which the 2.7 ns of non-overlap at ff_1p32V_m20C
   leaves no room for with 1 ns on each side. The change was taken back, and the order stays
   in ``signoff/pending``.

The class-AB output at a lower static current
---------------------------------------------

The OTA was resized so that its class-AB current reaches the load. At typical each follower
carries 2.1 uA and, at k = 1, each input device 2.2 uA at rest. The NMOS diodes feed the PMOS
mirrors 1:1, and each output sources 1.25 times one input current and sinks 1.25 times the
other (2.7 to 2.9 uA at rest), beside a fixed 4.8 uA source and the CMFB sink. The OTA draws 27.7 uA (79 uA before), and
the filter 91.4 uA (210.7 uA before). The copies and the fixed sources sit in weak inversion at
rest, so their saturation voltage is near its floor, and the cascodes in the copy paths are
wide, so the stacks stay saturated far into the class-AB range. The fixed load is two MIM units a
side (1.64 pF, 2.45 pF before). The light phases keep their margin because the followers and
input devices are 0.5 um long and the NMOS diodes 0.75 um, which brings the follower and mirror
poles above the crossover, rather than through the load.

The ``output_stage`` testbench finds the output stacks by their nets (so every extracted finger is
probed), reads the margin Vds - Vdsat of each at rest and at +-0.4 V differential output, and runs
the slew test: a unity-gain capacitive loop (1 pF input and feedback capacitors, 2 pF on each
output) with 0.8 V differential output steps both ways from a 100 ohm source. A 0 V source
between the cascodes' drains and the output reads the current that the stack delivers. The
slew ratio is the least peak of the four currents (each side, each polarity) over the static
current of the OTA read from the same transient before the first step.

Sizing runs (hand decks of the slew test, the ``ota_gain`` deck and ``signoff sim`` of
``loop_dm``, ``fvf`` and ``offset``, schematic, 2026-12-24). pm_dm is the worst case at
ff_1p32V_m20C, the ratio and gains are given at tt_1p20V_27C / ss_1p08V_85C.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Static (uA)
     - Slew ratio
     - pm_dm (deg)
     - Gain at rest (dB)
     - out_cm_mismatch (mV)
   * - before
     - the signed-off OTA
     - 74.7
     - 0.48 / -
     - 60.9 (extracted)
     - 57.7 at ss_1p08V_85C
     - -8.5
   * - B
     - k = 1, B = 1.5, followers and input devices at 0.5 um
     - 32.5
     - 2.47 / -
     - 55.5
     - 60.9 / -
     - -
   * - D
     - B = 1.25
     - 31.2
     - 2.41 / -
     - 62.2
     - 60.2 / 57.5
     - -
   * - E
     - cascode biases moved for headroom at full scale
     - 29.7
     - 1.69 / 1.45
     - 64.0
     - 60.8 / 58.0
     - 9.7
   * - W7
     - wide mirror and output cascodes, 60 um / 0.75 um
     - 30.5
     - 2.44 / 1.92
     - 51.2
     - 63.4 / 60.6
     - -10.1
   * - X1
     - output cascodes 40 um / 0.5 um
     - 30.5
     - 2.32 / 1.86
     - 53.7
     - 62.3 / 59.6
     - -9.9
   * - X6
     - followers at 2.0 uA, diodes and copies at 0.75 um
     - 25.3
     - 2.79 / 2.26
     - 61.3
     - 60.8 / 58.0
     - -10.6
   * - X8
     - fixed source 6 uA
     - 29.9
     - 2.34 / 1.89
     - 61.9
     - 58.7 / 55.9
     - -6.8
   * - X10
     - fixed source 4.8 uA, NMOS cascodes 60 um / 0.75 um (chosen)
     - 27.7
     - 2.61 / 2.12
     - 61.1
     - 60.6 / 57.8
     - -8.0
   * - X12
     - NMOS cascodes 80 um / 1 um
     - 27.7
     - 2.57 / 2.10
     - 60.4
     - 61.3 / 58.5
     - -8.1

The runs trade four figures against each other. Longer cascodes raise the gain but cost slew
current (their gate-source voltage rises with the current) and phase margin (the cascodes'
source nodes carry more capacitance). A larger fixed source lowers the output common-mode error
under mismatch and the gain. Longer diodes match better but slow the mirror poles of the light
phases. X10 meets every row but three at the schematic level: ``ota_gain_rest`` (57.8 dB at
ss_1p08V_85C against 60 dB), and ``stack_margin`` at both ss_1p08V corners, which is out of
reach for a cascoded PMOS source at that supply, as follows.

At +0.4 V differential output one output sits at 0.8 V, so the PMOS source and cascode share
0.28 V at 1.08 V. The kit's models give a saturation voltage of at least 105 mV at 27 C and
123 mV at 85 C for a PMOS in deep weak inversion (a 10 um / 0.5 um device swept down to 15 nA),
and the fixed source reads 150 mV at its 3.6 uA at ss_1p08V_85C. Two such devices with 50 mV of
margin each need 0.35 V or more at 85 C, and about 0.3 V at -20 C. The NMOS side at 0.4 V has
room for both. The stacks therefore leave the PMOS cascode in triode at the top of the swing at
the slow, low-supply corners, and the gain at +-0.4 V (52 dB at ss_1p08V_85C) is held by the
source and the NMOS side. The rows stay in ``signoff/pending`` with these figures.

The redesign costs offset. The schematic OTA's sigma over 50 samples rose from 1.34 to 1.76 mV
at typical (``offset``, 2026-12-24), and reads 1.74 to 1.79 mV at the crossings of the ranges.
5 mV VT shifts put most of it in the NMOS diodes (0.81 mV each per VT sigma) and their mirror
and sink copies (0.42 and 0.40 mV), which are small (6 um / 0.75 um) and in weak inversion so
that the mirror poles stay above the light phases' crossover. Doubling their width would bring
the total to about 1.3 mV at the cost of that margin. The row holds 2 mV, so the figure stands
with its 10% standard error, and the 1 mV stretch goal is missed.

The crossings' run of ``offset``, ``loop_dm``, ``fvf`` and ``ota_gain`` on the schematic
(2026-12-24) gives an output common mode under mismatch of -9.20 mV at ff_1p08V_85C and
8.30 mV at ss_1p08V_85C_bcs (mean and three sigma), within the 10 mV row, where the signed-off
OTA read -14.5 and -10.1 mV. At ff_1p08V_85C the replica's NMOS cascode and the follower's sink
sit 43 and 67 mV below saturation (``margins``), while the OTA's static output common mode
stays within 1 mV of vcm. pm_dm is at least 60.5 degrees and fvf_pm at least 60.0 degrees there.

The clean-clone ``.ci/run`` on commit 158cc60 of an earlier session, which did not land (its
design files are those of 40f5163), on 2026-12-24 (exit 0, 36 minutes on 8 cores, with a few
other simulations sharing the machine) gives on the extracted OTA: settling 69.9 / 83.0 / 95.8 / 46.9 ns
at tt_1p20V_27C / ss_1p08V_m20C / ss_1p08V_85C / ff_1p32V_m20C, slew ratio 2.56 / 2.46 / 2.07 /
2.77, static current 27.7 uA and filter supply 89.4 uA at typical, offset sigma 1.24 mV, pm_dm
58.4 degrees and fvf_pm 58.1 degrees at worst, and THD -79.8 dB at worst (model). It needed
12,524 s of ngspice time (function alone 1,114 s), against the previous run's 7,370 s. An earlier
clean-clone run on that session's commit 21cac8a with more simulations sharing the machine printed the same figures
and read 15,057 s. Hand runs of ``settling`` at
typical that day took 120 s on the schematic OTA and 221 s on the extracted one, so the drawn
OTA's 174 devices and their wiring carry most of the growth. The run-time work is open in the
pending list.

Simulator settings and run time
-------------------------------

Nearly all of a whole-circuit run is device evaluation. At typical, with the sign-off options
(gear, reltol = 1e-3, abstol = 10 pA, chgtol = 1 fC and a 5 ns step cap), the 48-cycle
``startup`` deck (rail 0) took 162 s, which is 3.4 s a clock cycle, for 32101 accepted and
11766 rejected time points and 129054 Newton iterations. Of the 162 s, 146 s went to loading
the matrix and 7 s to factoring it, so KLU in place of Sparse 1.3 saved nothing (162.3 s
against 163.7 s).

The co-simulated sequencer (d_cosim and its bridges) makes ngspice lower the truncation error
tolerance trtol from its default of 7 to 1 for the whole circuit, and the log says "Reducing
trtol to 1 for xspice 'A' devices". ``.options trtol`` can't undo this, so the control
variable ``xtrtol`` is set in the start-up file through ``[spice] init``
(``set xtrtol=7``). This restores the default time-step control of the analog part and halves
the run time.

The runs below are hand runs of the project's decks at tt_1p20V_27C on the schematic, made on
2026-12-23 with the sign-off options unless a change is named, while other simulations shared
the machine. Rows marked "earlier" were measured before this study, with the sign-off options
of that time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Settings
     - Time (s)
     - Accepted / rejected points
     - Figure
   * - settling
     - reference: reltol = 1e-5, chgtol = 1e-17 (trtol 1)
     - 2133
     - 542034 / 66425
     - 67.75 ns
   * - settling
     - sign-off options (earlier)
     - 433
     -
     - 60.8 ns
   * - settling
     - reltol = 1e-4 (earlier)
     - 815
     -
     - 62.4 ns
   * - settling
     - chgtol = 1e-14 (earlier)
     - 268
     -
     - 58.3 ns
   * - settling
     - 25 ns step cap (earlier)
     - 407
     -
     - 61.0 ns
   * - settling
     - xtrtol = 7
     - 224
     - 39476 / 13029
     - 61.37 ns
   * - settling
     - xtrtol = 7, chgtol = 1e-14
     - 168
     - 26026 / 7062
     - 58.17 ns
   * - startup, rail 0
     - sign-off options
     - 164
     - 32101 / 11766 (KLU run)
     - 3.555 us
   * - startup, rail 1
     - sign-off options
     - 166
     -
     - 3.855 us
   * - startup, rail 0
     - xtrtol = 7
     - 101
     - 17433 / 5578
     - 3.537 us
   * - startup, rail 1
     - xtrtol = 7
     - 106
     - 17441 / 5609
     - 3.817 us
   * - startup, rail 0
     - xtrtol = 7, chgtol = 1e-14
     - 69
     - 11471 / 3128
     - 3.586 us
   * - startup, rail 0
     - xtrtol = 7, abstol = 1 nA
     - 101
     - 17283 / 5744
     - 3.532 us
   * - startup, rail 0
     - xtrtol = 7, maxord = 3
     - 107
     - 17433 / 5578
     - 3.537 us
   * - response
     - xtrtol = 7
     - 314
     - 55489 / 18275
     - -3.0779 dB at 20 kHz, -0.0064 dB DC
   * - supply, 250 cycles
     - xtrtol = 7, chgtol = 1e-14
     - 367
     - 61774 / 16934
     - 210.73 uA after ready, 210.61 uA from 1 us after hold
   * - startup, rail 0
     - reference: reltol = 1e-5, chgtol = 1e-17 (trtol 1)
     - 882
     - 217706 / 24347
     - 3.550 us
   * - function
     - xtrtol = 7 (signoff sim)
     - 930
     -
     - -0.0361 dB
   * - settling at ss_1p08V_85C
     - xtrtol = 7 (signoff sim)
     - 239
     -
     - 83.41 ns

Each setting is judged against a tight reference of the same bench at the same corner. The
tolerances are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Tolerance
   * - ``settling.t_settle_ns``
     - no further from the reference than the sign-off options (2 ns aimed at)
   * - ``response.gain_20k_db``
     - 0.01 dB
   * - ``response.dc_gain_db``
     - 0.01 dB
   * - ``function.gain_err_db``
     - 0.01 dB
   * - ``supply.idd_ua``
     - 0.5 uA
   * - ``startup.cm_settle_us``
     - 0.2 us

The settling time is set mostly by reltol. The reference reads 67.75 ns, so the sign-off
options read 7 ns short and reltol = 1e-4 still 5.4 ns short. No setting faster than the
reference meets the 2 ns aim, and this stays open. ``xtrtol = 7`` reads 6.4 ns short, closer to
the reference than the sign-off options, while chgtol = 1e-14 moves the figure 3 ns further
away and is not used. The settling row has 130 ns of margin to its 200 ns limit.

The chosen set is the sign-off options unchanged (gear, reltol = 1e-3, abstol = 10 pA,
chgtol = 1 fC) with ``set xtrtol=7``. KLU, abstol = 1 nA and maxord = 3 gained nothing, and a
wider step cap gained 6% at trtol 1.

The supply current is averaged over 20 cycles from 1 us after hold falls (25.3 us after
power-up at typical) rather than after ready, so the deck runs 76 cycles instead of 250. In the
250-cycle run the two windows read 210.61 uA and 210.73 uA, 0.12 uA apart. The shortened deck
read 210.63 uA in 161 s. The response fit can't end sooner. Cutting the 150-cycle run moved the
20 kHz gain by 0.011 dB at 65 us and 0.015 dB at 55 us, and the DC gain by 0.007 dB and 0.016 dB.

The startup reference reads 3.550 us, and ``xtrtol = 7`` reads 3.537 us and 3.817 us at the
two rails. No reference was run for ``response``, ``function`` or ``supply``, because a tight
run of each would take one to three hours.

At 432 cycles ``function`` is still the longest run and is above the 600 s aimed at on the
schematic. With ``xtrtol = 7`` two time points near a clock edge came less than 1e-14 s apart and
printed as one time at ten digits, so ``function`` and ``response`` write their tables with
fifteen digits.

The ``function`` testbench alone sets chgtol = 10 fC in its deck, since it is the longest run.
At typical on the schematic with ``xtrtol`` = 7, a ``signoff sim`` run of it took 658 s of
analysis time and read a gain error of -0.0286 dB, against 930 s and -0.0361 dB with the
sign-off chgtol of 1 fC, a difference of 0.0075 dB. No tight-tolerance reference of this
testbench has been run, so the item stays in the pending list.



Second pass on the extracted OTA
   With the extracted OTA the whole-circuit testbenches ran about twice as long, and the
   clean-clone sign-off run needed 7,106 s of ngspice time, ``function`` alone 1,031 s. The
   charge tolerance was tried again, bench by bench, against tight references (reltol = 1e-5,
   chgtol = 1e-17, trtol 1). The runs below are ``signoff sim`` runs at tt_1p20V_27C of
   2026-12-23 unless a corner is named, while other simulations shared the machine, so their
   times compare only roughly.

.. list-table::
   :header-rows: 1

   * - Testbench, netlist
     - Settings
     - Time (s)
     - Figure
   * - response, schematic
     - reference
     - 1337
     - -3.0490 dB at 20 kHz, -0.0155 dB DC
   * - response, schematic
     - chgtol = 1 fC
     - 338
     - -3.0227 dB, -0.0412 dB
   * - response, schematic
     - chgtol = 10 fC
     - 237
     - -3.0271 dB, -0.0373 dB
   * - response, schematic
     - chgtol = 100 fC
     - 152
     - -3.0493 dB, -0.0148 dB
   * - response, extracted
     - chgtol = 1 fC (clean-clone run)
     - 509
     - -3.024 dB, -0.040 dB
   * - response, extracted
     - chgtol = 10 fC
     - 402
     - -3.0430 dB, -0.0266 dB
   * - response, extracted
     - chgtol = 100 fC
     - 254
     - -3.0516 dB, -0.0121 dB
   * - response at ff_1p32V_m20C, extracted
     - chgtol = 100 fC
     - 333
     - -3.0512 dB, -0.0125 dB (-3.050 dB, -0.022 dB at 1 fC in the clean-clone run)
   * - model reference at ff_1p32V_m20C, extracted
     - chgtol = 1 fC, 10 fC, 100 fC
     - 330, 280, 218
     - -3.018, -2.944, -3.053 dB at 20 kHz
   * - supply, schematic
     - reference
     - 1445
     - 210.62 uA
   * - supply, schematic
     - chgtol = 1 fC
     - 165
     - 210.61 uA
   * - supply, schematic
     - chgtol = 100 fC
     - 80
     - 210.56 uA
   * - startup rail 1, extracted
     - reference
     - 2453
     - 4.0032 us
   * - startup rail 1, extracted
     - chgtol = 1 fC
     - 325
     - 4.0018 us
   * - startup rail 1, extracted
     - chgtol = 10 fC
     - 207
     - 3.6996 us
   * - function, schematic
     - reference
     - 9207
     - -0.0305 dB
   * - function, schematic
     - chgtol = 10 fC
     - 787
     - -0.0310 dB
   * - function, schematic
     - chgtol = 100 fC
     - 530
     - -0.0307 dB
   * - function, extracted
     - chgtol = 10 fC (clean-clone run)
     - 1031
     - -0.029 dB
   * - function, extracted
     - chgtol = 100 fC
     - 796
     - -0.0299 dB
   * - function, extracted
     - chgtol = 10 fC, 25 ns step cap
     - 1104
     - -0.0288 dB

At 100 fC the response fit lies within 0.001 dB of its reference, where 1 fC read 0.026 dB off,
and the supply average within 0.06 uA. The dependence is not monotonic. At 10 fC the model's
reference at ff read 0.1 dB away from both other settings, and the start-up settling time moved
by 0.30 us, beyond its 0.2 us tolerance, so ``startup`` and ``settling`` keep the sign-off
options. ``response``, ``supply`` and the model's transistor reference run at 100 fC, and so does
``function``, whose figure lies 0.0002 dB from its reference on the schematic. Settling stays
6.4 ns short of its reference, as before.

The settling window
   Settling was the one testbench still far from its tight reference, and at the sign-off
   options its four corners on the extracted OTA took 1,621 s in the runs below, where the
   second clean-clone run needed 8,295 s in all.
   ngspice 45 keeps option changes made between ``stop`` and ``resume`` in one transient run,
   so the deck now runs to 51.2 us (55 ns before the SAR connects) at chgtol = 1 pC, then
   ``delete all``, ``option reltol=1e-5 chgtol=1e-17 trtol=1`` and ``resume`` for the last
   0.4 us. The window is computed at the reference's own tolerances, and trtol goes back to
   the 1 that the co-simulated sequencer imposes in the reference, in place of the
   ``xtrtol = 7`` of the sign-off options. The runs below are ``signoff sim`` runs of
   2026-12-23 (one corner each, while three to eight other runs shared the machine, so times
   compare only roughly). The reference runs the whole deck at reltol = 1e-5, chgtol = 1e-17
   and trtol 1. The earlier schematic reference of 67.75 ns is not comparable: the sign-off
   options read 61.37 ns on the schematic then and 68.54 ns now.

.. list-table::
   :header-rows: 1

   * - Netlist, corner
     - Settings
     - Time (s)
     - Settling (ns)
   * - schematic, typical
     - reference
     - 2373
     - 73.92
   * - schematic, typical
     - sign-off options (the deck before this change)
     - 246
     - 68.54
   * - schematic, typical
     - window from 50.85 us at the reference's reltol and chgtol, trtol 7; before it 100 fC
     - 130
     - 71.82
   * - schematic, typical
     - the same, before it 1 fC
     - 258
     - 71.98
   * - schematic, typical
     - window from 50.85 us with trtol 1, before it 100 fC
     - 156
     - 73.68
   * - schematic, typical
     - chosen: window from 51.2 us with trtol 1, before it 1 pC
     - 136
     - 73.63
   * - extracted, typical
     - reference
     - 3944
     - 64.97
   * - extracted, typical
     - sign-off options
     - 405
     - 56.03
   * - extracted, typical
     - window from 50.85 us, trtol 7, before it 100 fC
     - 206
     - 62.81
   * - extracted, typical
     - window from 50.85 us, trtol 1, before it 100 fC
     - 356
     - 65.04
   * - extracted, typical
     - window from 51.2 us, trtol 1, before it 100 fC
     - 259
     - 64.95
   * - extracted, typical
     - the same with chgtol = 1 fC in the window
     - 245
     - 65.08
   * - extracted, typical
     - the same with reltol = 3e-3 before the window
     - 240
     - 65.06
   * - extracted, typical
     - chosen
     - 216
     - 65.05
   * - extracted, ss_1p08V_m20C
     - sign-off options, chosen
     - 414, 199
     - 73.88, 80.07
   * - extracted, ss_1p08V_85C
     - sign-off options, chosen, reference
     - 402, 213, 4146
     - 82.27, 87.31, 87.32
   * - extracted, ff_1p32V_m20C
     - sign-off options, chosen, reference
     - 400, 213, 4607
     - 54.33, 49.85, 49.89

The settling time is set by the tolerances inside the window: the state that the first 51 us
hand over moves it by less than 0.2 ns (1 fC, 100 fC, 1 pC or reltol = 3e-3 before the window),
while trtol 7 in the window read 2.1 ns short of the reference and the sign-off options 5.4 ns
(schematic) and 8.9 ns (extracted) short. The chosen deck reads within 0.3 ns of its
reference wherever one was run (0.29 ns on the schematic, 0.08, 0.01 and 0.05 ns extracted at
typical, ss_1p08V_85C and ff_1p32V_m20C), where the sign-off options were 4.4 to 8.9 ns away,
so the case of the tight references is closed. The 1 pC before the window moves the held
output, the level that the filter has reached, by 0.06, 0.32 and 0.08 mV from the reference's
(the sign-off options 0.02, 0.12 and 0.03 mV), at most 0.08% of it. The held-minus-final
difference and the least drops of the output stack stay within 0.001 mV and 0.5 mV of the
reference's.
Over the four corners the deck took 841 s against 1,621 s. The settling row keeps 113 ns of
margin at its worst corner.

``function`` took 878.5 s in the clean-clone run on commit 439fbfe, 21.5 s under the 900 s
that a run may take, so it now runs its first 110 us, up to 3 us before ready, at chgtol = 1 pC
in the same way, and the 100 us after ready in which the tone is fitted at its 100 fC as before.
In ``signoff sim`` runs of 2026-12-23 at typical the gain error read -0.030695 dB on the
schematic in 357 s, 0.0002 dB from its reference's -0.0305 dB (100 fC: -0.0307 dB in 530 s),
and -0.02994 dB on the extracted OTA in 619 s, against -0.029911 dB at 100 fC in that
clean-clone run.

The clean-clone ``.ci/run`` on commit 98fe985 (2026-12-24, empty HOME, 23 min 51 s on 8 cores,
SIGNOFF PASS for both configurations) needed 7,370 s of ngspice time in ``make test``
(``make times``): 7,308.5 s the filter's configuration, of which 807.6 s are planted-fault runs
and 834.6 s the model testbench, and 61.6 s the OTA's. The longest run was ``function`` at
658.5 s; ``settling`` took 193 to 197 s a corner. Without the model testbench and its fault the
run needed 5,783 s. Its settling figures are 65.0, 80.1, 87.3 and 49.8 ns at tt_1p20V_27C,
ss_1p08V_m20C, ss_1p08V_85C and ff_1p32V_m20C, the same as the ``signoff sim`` runs above.

The start-up window
   The class-AB OTA brought the sign-off run to 12,524 s of ngspice time (pending list of that
   session), against 7,000 s. Two changes bring it back: the OTA is drawn with fewer, wider
   fingers (the drawn OTA, below), and ``startup`` and ``response`` run the quiet span before
   hold falls at chgtol = 1 pC, as ``function`` and the model's reference already did.
   ``startup`` runs 0 to 10 us at the sign-off options, where the common mode settles (4.0 to
   5.1 us at every corner and rail), 10 us to 24.5 us at 1 pC while the integrators are held
   cleared, and from 24.5 us to its end at 1 fC again, so that the 20 cycles after hold falls,
   in which ``vg_cm`` is read, and the end of the record, where ``out_cm_clocked`` is read, run
   at the sign-off options. ``response`` runs its first 24.5 us at 1 pC and the rest at its
   100 fC. Both posts refuse a record whose release (and, for ``startup``, whose settling
   time) falls inside the span at 1 pC. ``startup_ramp`` keeps 10 fC.

   The runs below are ``signoff sim`` runs at tt_1p20V_27C of 2026-12-24 on the drawing with
   106 MOS devices an OTA (the input quad in 8 um and the NMOS output cascodes in 10 um fingers,
   an intermediate step of the drawing below), rail 1 where the deck has one, while four to
   eight other runs shared the machine, so the times compare only roughly. The reference runs
   the whole deck at reltol = 1e-5, chgtol = 1e-17 and trtol 1.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Settings
     - Time (s)
     - Figures
   * - startup
     - reference
     - 2289.1 (a first run timed out at the bench's 25 minutes)
     - 4.7318 us; -0.5718, -0.6251 mV; vg_cm 1.0376 and 2.0227 mV
   * - startup
     - sign-off options (the deck before this change)
     - 294.8
     - 4.73 us; -0.5166, -0.5746 mV; vg_cm 1.0779 and 2.0261 mV
   * - startup
     - chosen: 10 us to 24.5 us at 1 pC
     - 212.6
     - 4.73 us; -0.5136, -0.5714 mV; vg_cm 0.6323 and 2.3080 mV
   * - response
     - reference
     - 4893.3 (a first run timed out at 30 minutes)
     - -3.0486 dB at 20 kHz, -0.010869 dB DC
   * - response
     - 100 fC (the deck before this change)
     - 288.2
     - -3.0454 dB, -0.012199 dB
   * - response
     - chosen: first 24.5 us at 1 pC, then 100 fC
     - 250.5
     - -3.0454 dB, -0.012219 dB
   * - startup_ramp
     - reference
     - 824.8
     - 10.731 us; -1.1124, -1.1366 mV
   * - startup_ramp
     - 10 fC (unchanged deck)
     - 59.3
     - 10.727 us; -0.9762, -1.0097 mV

The settling time and the final common modes of ``startup`` stay within 0.06 mV and 0.002 us
of the reference, like the sign-off options. The virtual-ground figure ``vg_cm`` moves: 0.41 mV
(integrator 1) and 0.29 mV (integrator 2) from the reference, where the sign-off options read
within 0.04 mV, because the 1 pC span hands a slightly different held state to the release.
That is 4% of the row's 10 mV limit, whose worst figure is 3.9 mV (ff_1p32V_m20C), and it is
accepted for the 28% shorter run. ``response`` lies 0.003 dB (20 kHz) and 0.0014 dB (DC) from
its reference, within the 0.01 dB tolerance, and the 1 pC span moved neither figure by more
than 0.00002 dB. ``startup_ramp`` at 10 fC lies 0.004 us and 0.14 mV from its reference.

The sign-off run of 2026-12-24 on that intermediate drawing (``signoff run`` with six cores,
two reference runs sharing the machine) needed 5,729.5 s of ngspice time: ``startup`` 169 to
193 s a run (509 to 562 s before), ``response`` 203 to 226 s a corner (477 to 530 s),
``settling`` 134 to 155 s, ``function`` 566.8 s (1,114 s), ``startup_ramp`` 52 to 60 s, the
model testbench 122 to 132 s a corner and its planted fault 141 to 155 s. The drawing that was
kept has 134 MOS devices an OTA, so its whole-circuit runs are longer.

The clean-clone ``.ci/run`` on commit 4cc1b41 (2026-12-24, empty HOME, 30 min 38 s on 8 cores,
SIGNOFF OPEN for the filter with only the pending rows ``stack_margin`` and ``ota_gain_rest``
unmet, SIGNOFF PASS for the OTA) needed 9,231 s of ngspice time (``make times``): ``startup``
263 to 336 s a run, ``response`` 324 to 380 s, ``settling`` 209 to 240 s, ``function`` 953.0 s,
the model testbench 186 to 199 s a corner and its planted fault 209 to 262 s. ``function`` was
over the 900 s that a run may take. Each run had a core of its own, so the length of a run
depends on how many share the machine: the same ``startup`` deck at tt_1p20V_27C, rail 1, took
267.6 s on the kept drawing and 247.3 s on the intermediate one in ``signoff sim`` runs side by
side with four other runs the same day, against 335.8 s in that sign-off run. The drawing itself
costs about 8%.

Two further changes shorten the longest runs, each against a tighter run:

* ``function`` now runs its whole record at chgtol = 1 pC. In a ``signoff sim`` run at
  tt_1p20V_27C (2026-12-24, extracted OTA, commit 4cc1b41 with the fitted span at 1 pC) the gain
  error read -0.026186 dB in 559.8 s, against -0.026525 dB at 100 fC in the sign-off run above,
  which itself lay 0.001 dB from 10 fC.
* ``startup`` runs the 20 cycles after hold falls at 100 fC instead of 1 fC. On the
  intermediate drawing at tt_1p20V_27C, rail 1 (``signoff sim``, 2026-12-24) it read 4.73 us,
  -0.6415 and -0.7174 mV, and ``vg_cm`` 1.0623 and 2.6085 mV in 215.0 s, against the 1 fC deck's
  -0.5136 and -0.5714 mV and 0.6323 and 2.3080 mV in 247.3 s run beside it. Against the
  reference above the common modes move by 0.07 and 0.09 mV and ``vg_cm`` by 0.02 and 0.59 mV
  (1 fC: 0.06, 0.05, 0.41 and 0.29 mV), 6% of the 10 mV limit at most.
* ``response`` now runs its whole record at 1 pC. On the intermediate drawing at tt_1p20V_27C
  (``signoff sim``, 2026-12-24, the span after 24.5 us at 1 pC) it read -3.0453 dB at 20 kHz
  and -0.011109 dB DC in 157.0 s, 0.0033 and 0.0002 dB from the reference above, where the
  deck with 100 fC after 24.5 us read 0.0032 and 0.0014 dB from it. On the kept drawing at
  ff_1p32V_m20C (``signoff sim``, 2026-12-24, commit 4cc1b41 with the deck at 1 pC) it read
  -3.0412 and -0.0080 dB in 198.2 s, against -3.0385 and -0.0122 dB at 100 fC in the sign-off
  run of 4cc1b41.


Drawn OTA
---------

The OTA with its CMFB is drawn in Magic from the kit's generators by ``layout/olobiquad_ota.tcl``
(``make layout``, ``make layout-png``). Its input quad places each side's input and follower
fingers in two diagonally opposite wells tied to their common source, and every matched row but
the CMFB sinks and the NMOS diodes ends in dummies whose terminals share one net, so LVS drops
them. Wiring between opposite halves of the differential signal counts twice in the loop. The first drawing lost about 17 degrees of
differential phase margin to it (d1 to d2 19 fF, y1 to y2 20 fF, inn to inp 18 fF), so channel
tracks and trunks are grouped by signal side with quiet nets between them, which brought those
couplings to 1 to 4 fF. Before the follower compensation this gave 55.8 degrees at ff_1p32V_m20C
against 62.3 degrees on the schematic. The extraction of that drawing had 146 devices (every finger
and dummy its own device) and 282 wiring capacitors (846 fF), and an area of 16185 um2. The
mirrored drawing below adds two 4 um and two 23.35 um MIM squares.

The mirrored drawing is symmetric about a vertical axis. Each row is centred on it, each net of one
half has a trunk on its own side and its partner the mirror-image trunk on the other, quiet nets
have one on both, and each side's MIM capacitors stand in a column outside its trunks. The lanes
of a channel hold one side's nets, then the quiet nets (beginning and ending with the same one),
then the partners in mirror order, so that every net has the mirror image of its partner's
neighbours. Where a row is common-centroid rather than mirrored, a track also covers the mirror
image of its partner's track. The second row of the input quad turns its lanes over, so that each
side lies next to one of the rows. The CMFB sinks are two segments, each the other's mirror
image without the net swap, so bp and bn share one centroid and each has two fingers at a
diffusion end. The diodes xmd1 and xmd2 are centred in their row, and the copies come within one
finger of that centroid. A copy of two or three fingers cannot reach it exactly, because a drain
strip serves two fingers of one net and only the row ends hold single fingers.

.. list-table:: Centroids in the diode and CMFB rows (gate positions counted from 1 with dummies)
   :header-rows: 1

   * - Row
     - Before
     - Mirrored drawing
   * - diodes xmd1, xmd2
     - 10.5, 10.5
     - 10.5, 10.5
   * - copies xmnm1, xmnm2
     - 5.5, 15.5
     - 9.5, 11.5
   * - copies xmnsp, xmnsn
     - 3.0, 18.0
     - 10.0, 11.0
   * - CMFB sinks on bp, bn
     - 7.17, 7.83
     - 6.5, 6.5

``make symmetry`` (``scripts/wiring_symmetry.tcl``) pairs every wiring capacitor of the last
extraction that touches a net of one half with its mirror image and fails when a pair differs by
more than 2 fF and more than 10% of the larger one. The figures below come from
``signoff run signoff/olobiquad_ota.toml`` on 2026-12-24 (before: f278d4a, after: 40d6a14),
which passed DRC, LVS, the planted well fault and ``loop_dm`` on the extracted OTA. The offset
rows come from ``signoff sim signoff/olobiquad.toml offset --corner tt_1p20V_27C`` on each
drawing the same day, and ``signoff sim signoff/olobiquad.toml loop_dm --corner ff_1p32V_m20C``
on the mirrored drawing gave the same 60.2 degrees. The device sizes did not change, and the mean
offset stayed at 0.01 mV. The extraction numbers its devices differently, so the seeded draws fall
on other devices, and a sigma from 50 samples has a standard error of about 10%. The offset
stretch goal of 1 mV is missed on this draw.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Mirrored drawing
   * - mirrored pairs failing
     - 31 of 127
     - 0 of 116
   * - worst pair (fF)
     - bp to vss 33.9, bn to vss 8.6
     - bp to d2 2.25, bn to d1 0.47
   * - x1, x2 to vss (fF)
     - 2.5, 12.1
     - 18.1, 18.3
   * - inp to x1, inn to x2 (fF)
     - 13.6, 23.0
     - 15.2, 14.7
   * - d1 to d2, y1 to y2, inn to inp (fF)
     - 2.2, 1.8, 3.5
     - 1.1, 0.1, 2.0
   * - pm_dm, worst case at ff_1p32V_m20C (deg)
     - 60.9
     - 60.2
   * - offset sigma, 50 samples, tt_1p20V_27C (mV)
     - 0.965
     - 1.24
   * - out_cm_mismatch, tt_1p20V_27C (mV)
     - -8.55
     - -7.89
   * - extracted devices, wiring capacitors (total)
     - 150, 293 (879 fF)
     - 148, 268 (976 fF)
   * - area (um2)
     - 23217
     - 20212

Device sizes sit in one table at the head of the script, copied from the schematic (total w, l,
fingers and the four nets), with the transmission gates and the MIM squares in two tables beside
it. Rows name fingers by device (``xm1/4`` is a quarter of xm1's fingers, ``xmpfp*`` all of them),
and the strips and gates follow from the nets, so a new width or length is an edit of the table
alone. A new finger count can need a row's finger list to change. The script stops when a
device's fingers drawn differ from its table, or when neighbouring fingers share no diffusion. A
new device needs a table entry and a place in a row, and a new net of one half an entry in the
mirrored, left-side and signal-side lists.

The resized OTA (input pair and followers at 32u/0.5u, output cascodes at 40u and 60u, two load
units a side) is drawn from the same script. Fingers of different widths or lengths need
diffusions of their own, so the PMOS mirror row holds three segments a half, and the output
copies xmnsp and xmnsn, wider a finger than the diodes, stand in segments at the ends of the
diode row. Each diode takes one end of both middle segments, which puts both diodes and both
output copies on the row's centroid and the mirror copies within two fingers of it. A diffusion
ends in source strips where the chain allows, except on the output cascodes, whose end dummies
sit on the outputs. The diode row has no dummies, because the extraction puts a node's lumped
source area on a dummy tied to it. Such dummies cost 1.7 degrees of pm_dm on d1 and d2, and 0.8
degrees on the cascode sources. The output cascodes stand at the outer ends of their rows next
to the output trunks, and each output carries 67 fF of wiring against about 1.6 pF of load.

Where every net of one half lies in its own half, a net and its partner share a lane, so those
channels are exact images and half as tall. The quad rows keep whole channels, turned over in
the second row. Trunks are packed as near the rows as the rows beside their span allow, in this
order: those of y, g, h and e, then vss, then those of d, x, inp and the rest of that side, then
the quiet nets. Each capacitor pair stands by the top track of its signal nets, and the lane
pitch is 1 um.

On the first draft of this drawing pm_dm at ff_1p32V_m20C fell to 50.3 degrees against 61.1 on
the schematic. Coupling between halves was not the cause, since no such pair exceeded about
3 fF. Removing all wiring capacitors gave 60.4 degrees, and removing those of one node pair at a
time gave back 5.2 degrees for y (51 fF a side), 3.4 for d (53 fF), 1.9 for x (75 fF) and 1.3
for g (40 fF). The changes above took these nodes to the totals in the table. On the present
extraction, removing all wiring capacitors gives 62.5 degrees and removing only those on y and d
gives 61.9, so the wiring capacitance of y and d still costs about 5.7 of the 6.3 degrees lost. These
trials ran the ``loop_dm`` deck of the sign-off run by hand at ff_1p32V_m20C, with capacitors or
dummies taken out of the extracted netlist.

The table's figures come from ``signoff run signoff/olobiquad_ota.toml -j 2`` (SIGNOFF PASS with
DRC, LVS, extraction, ``loop_dm`` and the planted well fault), from ``signoff sim
signoff/olobiquad.toml loop_dm fvf --corner ff_1p32V_m20C,tt_1p20V_27C`` and ``signoff sim
signoff/olobiquad.toml offset --corner tt_1p20V_27C``, all on the extracted OTA on 2026-12-24,
and from ``make symmetry`` on that extraction.

.. list-table:: Resized OTA, extracted
   :header-rows: 1

   * - Figure
     - Value
   * - pm_dm, worst case at ff_1p32V_m20C and tt_1p20V_27C (deg)
     - 56.2, 60.3
   * - fvf_pm, worse side at ff_1p32V_m20C and tt_1p20V_27C (deg)
     - 66.0, 65.9
   * - offset sigma, 50 samples, tt_1p20V_27C (mV)
     - 1.43
   * - out_cm_mismatch, lower and upper, tt_1p20V_27C (mV)
     - -7.91, 8.19
   * - wiring on y1, d1, x1, g1 (fF)
     - 23.5, 30.6, 50.4, 24.5
   * - d1 to d2, y1 to y2, inn to inp (fF)
     - 1.2, 0.2, 2.8
   * - mirrored pairs failing, worst pair (fF)
     - 0 of 96, d1 to x2 0.06 against d2 to x1 0.63
   * - extracted devices, wiring capacitors (total)
     - 174 (164 MOS, 10 MIM), 243 (708 fF)
   * - area (um2)
     - 19609

The same benches on the schematic (``--schematic``, same day) give 61.1 degrees for pm_dm and
61.3 for fvf_pm at ff_1p32V_m20C, and an offset sigma of 1.76 mV with out_cm_mismatch from -7.97
to 7.87 mV at tt_1p20V_27C. The extraction numbers its devices differently, so the seeded draws
fall on other devices. The offset stretch goal of 1 mV is missed on both.

Fewer fingers
   Every drawn finger is a device of the extracted OTA, and a whole-circuit run's time follows
   its device count: the 174 extracted devices (164 MOS) against the schematic's 46 took
   ``settling`` at typical from 120 s to 221 s. The devices were redrawn with fingers up to
   10 um wide, and each step was judged on its extraction (``signoff run`` of the OTA's
   configuration, then ``signoff sim`` of the filter's testbenches, 2026-12-24):

   - All rows at 8 um to 12.5 um fingers, 106 MOS devices: ``settling`` at typical took 139 s
     and the whole sign-off run 5,729.5 s. But fvf_pm fell to 51.2 degrees (ss_1p08V_85C) from
     58.1, pm_dm to 55.99 degrees at ff_1p32V_m20C from 58.4, and ``stack_margin`` at typical to
     46.5 mV (the NMOS output cascode at +-0.4 V) from 61.6 mV.
   - NMOS output cascodes back at 5 um fingers: ``stack_margin`` at typical 60.9 mV, pm_dm
     55.70 degrees at ff_1p32V_m20C.
   - The input quad back at 4 um fingers as well (kept): pm_dm 58.82 and fvf_pm 59.15 degrees at
     ff_1p32V_m20C, 134 MOS devices. The follower loop and the light phases lean on the
     quad's finger geometry; the other rows keep the wider fingers.

   The drawing kept has 144 extracted devices (134 MOS, 10 MIM), 245 wiring capacitors
   (710 fF) and 21,615 um2, and its mirrored pairs all pass ``make symmetry`` (worst d1 to x2
   0.06 fF against d2 to x1 0.63 fF).

Crossings of the ranges
-----------------------

``make crossings`` runs the shortest testbench of each block (``offset``, ``loop_dm``,
``loop_cm``, ``clkgen``, ``fvf``, ``ota_gain`` and the device probes of ``margins``) at the
crossings that the ranges allow: slow and cold (ss_1p08V_m20C), fast and hot at low supply
(ff_1p08V_85C), slow devices with fast passives (ss_1p08V_85C_bcs) and fast devices with slow
passives (ff_1p32V_m20C_wcs). The table gives the figures of its first run on 2026-12-23, on
the schematic before the follower compensation and the third load unit.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1p08V_m20C
     - ff_1p08V_85C
     - ss_1p08V_85C_bcs
     - ff_1p32V_m20C_wcs
   * - pm_dm, worst of four (deg)
     - 68.4
     - 62.6
     - 64.4
     - 65.1
   * - pm_cm, worst of four (deg)
     - 87.1
     - 87.8
     - 87.7
     - 87.3
   * - fvf_pm, worse side (deg)
     - 7.6 (missed)
     - 8.4 (missed)
     - 9.9 (missed)
     - 5.5 (missed)
   * - offset sigma, 50 samples (mV)
     - 1.39
     - 1.31
     - 1.32
     - 1.36
   * - out_cm_mismatch, mean and three sigma (mV)
     - -6.5
     - -14.5 (missed)
     - -10.1 (missed)
     - -7.3
   * - OTA gain at rest, at +-0.4 V and +-0.6 V (dB)
     - 59.6, 55.8, 40.0
     - 58.3, 45.6, 31.4
     - 57.7, 45.5, 30.9
     - 61.6, 61.0, 54.2
   * - nonoverlap, least (ns)
     - 5.95
     - 4.31
     - 6.16
     - 2.94
   * - least saturation margin of the OTA's devices (mV)
     - 58 (copy mirror)
     - 60 (shunt)
     - 93 (copy mirror)
     - 64 (copy sink)

The follower loops missed everywhere, which the compensation described under the design
failures mends. A second ``make crossings`` run the same day, with the compensated OTA simulated
from its extracted layout (``margins`` from its schematic), read:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1p08V_m20C
     - ff_1p08V_85C
     - ss_1p08V_85C_bcs
     - ff_1p32V_m20C_wcs
   * - pm_dm, worst of four (deg)
     - 66.7
     - 61.3
     - 62.8
     - 63.6
   * - pm_cm, worst of four (deg)
     - 87.7
     - 88.5
     - 88.4
     - 88.1
   * - fvf_pm, worse side (deg)
     - 53.1
     - 50.9
     - 50.9
     - 53.3
   * - offset sigma, 50 samples (mV)
     - 1.00
     - 0.95
     - 0.97
     - 0.96
   * - out_cm_mismatch, mean and three sigma (mV)
     - -6.9
     - -15.0 (missed)
     - -10.6 (missed)
     - -7.7

The offset sigma of the extracted OTA is about 0.4 mV lower than the schematic's at the same
seeds. The extracted netlist lists every finger as its own device, each with its own mismatch
draw. How the kit's models scale the mismatch of one device with several fingers was not checked,
so the schematic's figure is kept as the design figure. The output common mode under mismatch misses its 10 mV band at the two hot
crossings with 1.08 V, because the static error of the vbcm replica grows there (10.2 mV at
ff_1p08V_85C in ``ota_gain``). The row is held at typical only, as the mismatch run is, and this
case stands in the pending list.

The R5 cross-check on the present netlist
   ``make r5-check`` (``scripts/r5_check.tcl``) runs ``loop_dm`` and ``startup`` at typical on the
   extracted OTA and compares the common modes that the loop testbench's DC paths set with the
   clocked run, 2 ns before the last falling edge of p1 and of p2 (36 us after power-up, 20
   cycles after hold). The review asks for agreement within 1 mV. The run of 2026-12-23 read,
   clocked minus loop testbench:

.. list-table::
   :header-rows: 1

   * - Node
     - End of p1 (mV)
     - End of p2 (mV)
     - Change over the last cycle (mV)
   * - integrator 1 virtual ground
     - -0.09
     - -0.06
     - 0.0003
   * - integrator 1 output
     - -1.87
     - -1.49
     - 0.001
   * - integrator 2 virtual ground
     - +2.01
     - +2.89
     - +0.07
   * - integrator 2 output (filter output)
     - -2.46
     - -1.54
     - 0.001

The loop testbench ties each virtual ground to vcmi and sets each output's common mode with a
continuous copy of the CMFB, while the clocked circuit's switched-capacitor CMFB leaves the
outputs 1.5 to 2.5 mV lower. Integrator 2's virtual ground was still rising at 36 us, by 0.155 mV
a cycle at 28.5 us and 0.07 mV at 35.5 us (its phase-end samples in the same run), about 5% less
each cycle, so it heads for about 3.4 mV above vcmi. The first cross-check, made before the D1
branch currents, read within 1.2 mV except the filter output in p1 (3.6 mV low). To see whether
the difference matters, a copy of ``loop_dm`` with its DC paths moved by these amounts (each
output 2 mV lower, integrator 2's virtual grounds 3 mV above vcmi, a hand run of the same day)
read pm_dm within 0.012 degrees of the unmoved deck in every case. The 1 mV aim is missed, so the
case stays in the pending list with these figures.



The sequencer on its cells
--------------------------

``make seq-check`` (``benches/seq_check.spice``) simulates the synthesised sequencer alone at
typical on the kit's standard cells, from reset to ready. The supply is on from the start and
the run begins from a computed operating point with rst_n low. The clock and rst_n come through
100 ohm and a kit buffer, and the time step is capped at 5 ns. Every change of hold, ready, the
synchroniser and count bits 1 to 7 is compared with the same stimulus in Icarus. In the run of
2026-12-23 all 225 edges matched, the largest delay after the RTL edge was 0.65 ns, and the run
took 441 s. At that cost it is a make target and not a sign-off testbench.

The hand runs below were made at typical on 2026-12-23 with the sign-off options unless a change
is named, while other simulations shared the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Settings
     - Outcome
     - Time (s)
   * - sequencer alone
     - 1 ns supply ramp with uic, 5 ns step cap
     - converged, edges equal to the RTL
     - 395
   * - sequencer alone
     - computed operating point, 5 ns step cap
     - converged, edges equal to the RTL
     - 398
   * - sequencer alone
     - 1 ns supply ramp with uic, 50 ns step cap
     - a count flop toggled in the first step into a clock edge, then time step too small at 29.75 us
     - 94
   * - sequencer alone
     - 1 ns supply ramp with uic, 250 ns step cap
     - a count edge lost and hold late by 22 us, then time step too small at 54.25 us
     - 146
   * - sequencer alone
     - trapezoidal, computed operating point, 5 ns step cap
     - time step too small at 72.5 us
     - 263
   * - sequencer alone
     - computed operating point, 10 ns step cap
     - time step too small at 56.75 us
     - 196
   * - sequencer alone
     - computed operating point, 5 ns step cap, no kit buffer on the clock
     - time step too small at 38.25 us
     - 142
   * - sequencer alone
     - reltol = 1e-4, computed operating point, 10 ns step cap
     - converged, edges equal to the RTL
     - 624
   * - start-up to ready, co-simulated sequencer, extracted OTA
     - computed operating point, 5 ns step cap, 114 us
     - converged, hold falls at 25252.9 ns and ready rises at 113252.9 ns
     - 975
   * - start-up to ready, sequencer's cells, extracted OTA
     - computed operating point, kit buffers on the sequencer's inputs, 5 ns step cap, 114 us
     - converged, hold falls at 25251.1 ns and ready rises at 113251.1 ns
     - 2285

Long time steps into a clock edge can flip a flop in a wrong solution that ngspice accepts, so
any run with the standard cells keeps the step at 5 ns or below. Gear integration, a computed
operating point and the clock behind a kit buffer converged together, and dropping any one of
them stopped the run somewhere. The whole-circuit run with the cells is one run only, and it
costs 2.3 times the co-simulated run, so the whole-circuit testbenches keep the co-simulated
sequencer.

Icarus sets the RTL's inputs before its always blocks wait, so the RTL sees no falling edge of
rst_n at time zero and d_cosim keeps hold and ready at 0 until the first clock edge, while the
cells assert hold from power-up. The co-simulated view therefore passes hold through an OR with
the inverted rst_n and ready through an AND with rst_n (XSPICE gates with 1 ps delays), which is
the RTL's own asynchronous reset. In a run of the view alone at typical (1 ns supply ramp, rst_n
released at 600 ns) hold rose at 0.9 ns instead of 253.1 ns, and hold fell at 25253.0 ns and
ready rose at 113253.1 ns as before.


Routed sequencer
----------------

``make flow`` (``benches/flow.tcl``, ``flow/``) places and routes the sequencer with the kit's
own OpenROAD flow, timed at the slow and fast Liberty corners with a 5% derate. A whole run
takes about 40 s. The die is 100 um square at 20% utilisation and holds 12 flip-flops, 23 logic
cells, 3 clock buffers and 22 repair buffers, 18 of them hold delay cells. With a 500 ns period
the setup slack is about 399 ns at both corners, so hold is the only real constraint. In a
``signoff sim`` run of 2026-12-23 the worst hold slack was 0.155 ns at the fast corner
and 0.521 ns at the slow one, with no route violation. The kit's minimal KLayout deck finds no
width or spacing error in the routed block. It reports only density and coverage rules over the
whole 100 um cell, which are left to the fill of the top level.


Real-number model
-----------------

``model/olobiquad_model.sv`` updates each integrator's charge once a phase from the unit counts.
The OTA's finite gain comes from its gain against differential output swing, integrated into the
input error, and each phase settles linearly with that phase's feedback factor and load up to
a slew limit. The OTA's input capacitance, its offset and the charge shared when the SAR connects
are included. The ``model`` testbench characterises the OTA at the corner (gain curve, offset,
GBW from two loads, input and unit capacitance, slew rate), writes the model's settings, runs a
short transistor step response of the whole circuit, and fits both step responses over the same
40 samples with ``meas::response``. With an ideal OTA the model gives the coefficients'
-3.0230 dB exactly.

Runs of 2026-12-23 (``signoff sim``, extracted OTA, transistor reference at chgtol = 10 fC):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_m20C
     - ss_1p08V_85C
     - ff_1p32V_m20C
   * - thd_db
     - -94.29
     - -86.15
     - -69.46
     - -103.5
   * - delta_20k_db
     - -0.016
     - -0.018
     - -0.008
     - -0.102
   * - gbw_mhz (own load)
     - 28.34
     - 25.29
     - 21.12
     - 37.59
   * - slew_v_per_us
     - 24.27
     - 17.83
     - 17.10
     - 30.68
   * - gain_rest_db
     - 60.07
     - 59.61
     - 57.73
     - 61.60

The model's THD is set by the third harmonic, from the symmetric fall of the OTA's gain with
output swing (even harmonics below -170 dB). It is worst at ss_1p08V_85C, where the gain falls
from 57.7 dB at rest to 45.5 dB at 0.4 V differential. The plan asked for 60 dB at rest and 50 dB
at the ends of the swing there, which the OTA misses since the D1 branch currents. THD still
meets its row by 9.5 dB. No transistor THD run was made. Twenty-five operating points with an AC
analysis each took 18 s, and one DC sweep for the operating points followed by the AC points
takes 9 to 15 s. A transistor reference from power-up to 55.5 us cost 504 s at typical, so the
record was cut to 40 samples after hold (45.5 us). At typical the model-minus-circuit difference
stays within -0.031 to -0.035 dB from 40 to 60 samples.

The model's ``slew_ua`` is the current of one side and its state is differential, so a phase
slews at twice that current over the phase's load of a side. The testbench also prints
``slew_side_ua`` and ``own_load_ff``, the capacitance of the load capacitors drawn in the OTA
from each output to a supply. It finds them in the netlist that it simulates (extracted or
schematic) and measures them at the corner, so the datasheet's C_LE leaves them out whatever the
OTA becomes. The change leaves the model's settling as it was. Before and after it, ``signoff sim``
of ``model`` at tt_1p20V_27C on the extracted OTA (2026-12-24) gave the same figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - thd_db
     - -94.285
     - -94.285
   * - delta_20k_db
     - 0.0010546
     - 0.0010546
   * - slew_ua (model setting)
     - 79.288
     - 39.644
   * - own_load_ff
     -
     - 2464.7
   * - ngspice time (s)
     - 187.0
     - 170.4

The ngspice time is the sum over the testbench's four runs, 169 s and 156 s of it the transistor
step response. The two runs differ only by the load of the shared machine.

Cost of the model testbench
   The transistor step response is the testbench's cost. Its first 25 us (hold is released at
   25.25 us) only bring the filter to its reset state, and they now run at chgtol = 1 pC, the
   rest at 100 fC as before. The testbench stops if hold is released inside the looser part.
   The table gives ``delta_20k_db`` from the step response's deck run by hand on the extracted OTA
   (2026-12-24), fitted against the model's record of the same corner, and the ngspice time of
   the step response. The reference runs the whole record at reltol = 1e-5, chgtol = 1e-17 and
   trtol = 1.

   .. list-table::
      :header-rows: 1

      * - Settings
        - tt_1p20V_27C (dB)
        - ss_1p08V_85C (dB)
        - Time, tt and ss (s)
      * - tight reference
        - -0.0051
        - -0.0058
        - 3102, 2994
      * - 100 fC throughout, as before
        - 0.0011
        - -0.0116
        - 156, 155
      * - 1 pC up to 25 us, then 100 fC (chosen)
        - 0.0005
        - -0.0107
        - 112, 123
      * - 1 pC up to 27.5 us, then 100 fC
        -
        - 1.0511
        -
      * - as before, record cut to 30 samples
        - -0.0018
        - -0.0146
        -
      * - tight reference, record cut to 30 samples
        - -0.0009
        - -0.0046
        -

   The chosen settings move the figure by 0.0006 and 0.0009 dB and keep it as close to the
   reference as before (within 0.006 dB at both corners). ``signoff sim`` of ``model`` with them
   gave 0.00045 dB at tt_1p20V_27C and -0.0107 dB at ss_1p08V_85C, with THD unchanged, and the
   step response took 149 s and 141 s. These times come from a busier machine than the hand runs
   and vary by about 30 s between runs, while the time points fell from 15,683 to 13,316 at
   typical. Loosening up to 100 ns before the step reached into the record:
   the record lost 0.28 mV at its 23rd sample, 9 us after the looser part had ended, and the fit
   moved by 1.06 dB. Cutting the record to 30 samples would save about a tenth of the time points
   and moves the figure by 0.003 dB at both corners, but at ss_1p08V_85C it lies 0.010 dB from
   its own reference, so the record keeps 40 samples. The fit reacts strongly to small errors.
   Records that agree within 10 uV at every sample differ by 0.006 dB, so the figure is not
   resolved below about 0.01 dB.

Class-A reference
-----------------

``make compare`` of 2026-12-24 on the drawing kept (134 MOS devices an OTA) read the project's
OTA settling the filter in 96.81 ns at ss_1p08V_85C with 27.38 uA (tt_1p20V_27C) and 26.51 uA
(ss_1p08V_85C) of static current, and the class-A reference at units = 7.8 in 94.37 ns with
73.59 and 72.12 uA, ratios 0.372 and 0.368. A run of the reference at units = 7.55 read
97.60 ns with 69.87 uA at ss_1p08V_85C, so equal settling lies between 7.55 and 7.8 units, 70 to
72 uA at ss_1p08V_85C, and the project draws about 0.37 to 0.38 of it, within the aim of half.
units stays at 7.8 until a run at the interpolated value is made.

The class-A reference is a fully differential folded cascode, ``design/olobiquad_ota_classa.spice``,
with the subcircuit name, ports and switched-capacitor CMFB of ``olobiquad_ota``, so it drops into
the filter unchanged. Its PMOS input pair sits on a PMOS tail, each input device folds into an
NMOS sink, and each output has a PMOS source and PMOS and NMOS cascodes. It takes its biases from
the bias block's lines as they are (vbp for the tail and the sources, vbpc and vbnc for the
cascodes, vbcm for the sinks) and has no bias devices of its own. The tail, the sources and the
sinks are made of fingers of the bias block's own vbp and vbcm devices, so with the outputs at
vcm and cmfb at vbcm the sinks take exactly the tail's half and the source. A third of each sink
has its gate on cmfb. The outputs carry no load capacitor.

One parameter, ``units``, sizes it. The OTA draws 10 units uA at rest, 5 units in the tail and
2.5 units in each output source. Every width that carries current scales with it and fingers are
rounded up, so current densities, bias voltages and the output swing stay as they are when it
changes. A change of the project's OTA therefore needs one settling run per trial value.

The sources carry half the tail, so each output slews at half the tail in both directions. The
input devices run at 1.25 uA a 4 um finger with L = 0.5 um, near weak inversion, and the short
channel keeps the input capacitance low. Their well is tied to the tail, which
leaves the tail about 0.4 V of drain-source voltage at ss_1p08V_85C, where vcmi is lowest
(0.256 V). The cascodes run at the densities of the project OTA's output branch, and the NMOS
cascode is short (0.5 um) to keep the fold node's pole far above each phase's crossover.

Settling of the filter at ss_1p08V_85C (``settling``, schematic of the reference, runs of
2026-12-24):

.. list-table::
   :header-rows: 1

   * - Sizing
     - Static current at ss_1p08V_85C (uA)
     - t_settle_ns
   * - units = 8
     - 79.2
     - 88.37
   * - units = 8.12
     - 80.5
     - 87.34
   * - units = 9
     - 89.1
     - 79.58
   * - sources at 1.25 times half the tail, 80.0 uA
     - 80.0
     - 95.95

Sources above half the tail keep the NMOS cascodes on while slewing, but at the same current
they leave less tail and settle 8.6 ns later, so the sources stay at half the tail. With
units = 8.12 the differential loop keeps at least 79 degrees (``loop_dm``) and the common-mode
loop at least 94 degrees (``loop_cm``):

.. list-table::
   :header-rows: 1

   * - Case
     - ss_1p08V_85C, crossover (MHz) and margin (deg)
     - ff_1p32V_m20C, crossover (MHz) and margin (deg)
   * - integrator 1, p1
     - 101.3, 82.7
     - 128.9, 79.3
   * - integrator 1, p2
     - 70.4, 92.5
     - 93.8, 84.2
   * - integrator 2, p1 (SAR)
     - 18.1, 90.7
     - 25.3, 87.7
   * - integrator 2, p2
     - 79.5, 85.7
     - 108.2, 80.6

``make compare`` runs ``settling`` at ss_1p08V_85C with the project's OTA as signed off (extracted,
through ``design/olobiquad_design.toml``) and with the reference (``design/olobiquad_classa.toml``),
and the ``ota_idle`` operating point of each OTA alone at tt_1p20V_27C and ss_1p08V_85C. The bias
block there has its own supply, so the static current is the OTA's vdd current only. The run of
2026-12-24 on commit cb9a0d3 took 3 min 42 s:

.. list-table::
   :header-rows: 1

   * - OTA
     - t_settle_ns, ss_1p08V_85C
     - Static current, tt_1p20V_27C (uA)
     - Static current, ss_1p08V_85C (uA)
   * - project OTA, extracted
     - 87.31
     - 79.14
     - 74.14
   * - class-A reference, schematic
     - 87.34
     - 83.51
     - 80.52
   * - ratio of the project OTA's current to the reference's
     -
     - 0.948
     - 0.921

At equal settling the class-AB OTA saves only 5% of the static current at typical and 8% at the
slow hot corner, against the target of at most half (about 42 uA at typical). Without a load
capacitor the reference's output follows the SAR capacitor almost to its precharge level when it
connects. The difference falls from +0.39 V to -0.25 V, against +0.09 V with the project's OTA.
The output common mode moves by up to 96 mV in the window (10 mV with the project's OTA and its
2.45 pF of load), and the NMOS cascode of the kicked side keeps only 1.5 mV of drain-source
voltage at its least.

The class-AB redesign changed the bias block's vbcm, which now balances a replica with a 4.8 uA
fixed source (0.83 uA a 4 um sink finger instead of 1.67 uA), so the reference's sinks were
doubled in fingers to take the same currents. With the SAR gate opening at its present time and
the settling window ending before the SAR opens, the reference settles the filter at
ss_1p08V_85C in 92.2 ns at 8.12 units and 106.2 ns at 7 units (``signoff sim`` of
``settling`` on copies of 2026-12-24), so 7.8 units matches the resized OTA. ``make compare``
on the resized OTA (2026-12-24, commit fe4da8e):

.. list-table::
   :header-rows: 1

   * - OTA
     - t_settle_ns, ss_1p08V_85C
     - Static current, tt_1p20V_27C (uA)
     - Static current, ss_1p08V_85C (uA)
   * - project OTA, extracted
     - 95.84
     - 27.67
     - 26.71
   * - class-A reference, schematic, 7.8 units
     - 95.55
     - 73.60
     - 72.14
   * - ratio of the project OTA's current to the reference's
     -
     - 0.376
     - 0.370

At equal settling the class-AB OTA now draws 37.6% of the class-A reference's static current at
typical and 37.0% at ss_1p08V_85C, within the aim of at most half. Both settling figures of
this run were taken with a trial clock generator that opened the SAR gate 1.4 to 2.9 ns before
phase 1 ended (taken back since, see the design failures), and the reference is a schematic
without wiring parasitics against the extracted OTA. The reference's static output common mode
sits 15 to 19 mV off vcm (``ota_idle``), since its sinks are sized from the replica's densities
rather than trimmed.


Sequencer corner code and power-down
------------------------------------

The sequencer divides clk by 2^fsel into fclk, which clocks the clock generator in place of clk.
At code 0 fclk is clk itself. At every other code it is a toggle register's output, high for
2^(fsel-1) clk periods and low for as many. The code register loads {fsel2, fsel1, fsel0} on each
rising clk edge while fclk is stopped and the sequencer is idle (rst_n low or pd high, both seen
through two-register synchronisers), so a code changed while the filter runs is taken only at the
next reset or wake-up.

The edge that restarts fclk counts as fclk cycle 1. Hold and ready change only on the clk edges
that raise fclk. Hold falls when the count reaches 48 and ready rises at 224. At code 0 this is
the 50th and the 226th rising clk edge after rst_n rises, exactly as before the corner code was
added, so every locked figure of the whole-circuit testbenches stands.

.. list-table::
   :header-rows: 1

   * - Event
     - fclk
     - hold
     - ready
   * - rst_n falls
     - high at once
     - high at once
     - low at once
   * - rst_n rises
     - restarts on the 3rd rising clk edge
     - falls 48 fclk cycles later
     - rises 224 fclk cycles later
   * - pd rises
     - stops high on the first fclk rising edge from the 3rd clk edge on
     - high on that edge
     - low on that edge
   * - pd falls
     - restarts on the 3rd rising clk edge, at the earliest two edges after the stop
     - as after rst_n
     - as after rst_n

Power-down therefore takes effect within SyncEdges + 2^fsel rising clk edges of pd (2 + 1 at code
0, 2 + 128 at code 7). A pd pulse seen by the synchroniser is kept as a request until fclk has
stopped, so a pulse of two clk periods at code 7 still stops fclk and runs hold and ready again.
This matters because the bias block acts on pd directly and leaves the filter's state disturbed.
A pulse shorter than two clk periods may be missed, so pd must stay high for at least two clk
periods, and fsel must be stable from two clk periods before rst_n or pd is released.

rst_n stops fclk high asynchronously, which can cut the running low phase short. This is kept.
Hold rises at the same moment and the filter's state is discarded, and fclk can only rise early,
which starts phase 1 and opens the clock generator's reset latch rather than closing it. The
asynchronous stop is also what makes fclk, hold and ready known from the moment rst_n falls,
without a clock edge. The shortest-phase figures below leave out the phase that rst_n cuts.

Logic testbenches
-----------------

The ``logic`` testbench (``benches/logic_tb.sv`` run by ``benches/logic.tcl``) drives the RTL and
the real-number model from the same clk, rst_n, fsel and pd. Its expected fclk, hold and ready
come from counting rising clk edges from each release, following the rules above, and are
compared 10 ns after every clk edge and 1 ns after rst_n falls. The model's ready is compared
with the sequencer's at the same instants. The stimulus covers:

* code 0 from power-up, reset while ready, during hold and between hold and ready, and rst_n
  glitches of 50 ns and 200 ns,
* every code from 1 to 7 from reset, the code set while rst_n is low,
* fsel changed twice while running at code 3 (no effect), and while running at code 5 (taken at
  the next wake-up),
* pd during hold at code 2, in the middle of a high fclk phase at code 4 with a new code taken at
  wake-up, in the middle of a low fclk phase after ready at code 5, after ready at code 0, a pd
  pulse of two clk periods at code 7, and pd toggled during reset and held across the release of
  rst_n at code 1.

After pd rises, fclk must be high, hold high and ready low by the (2 + 2^fsel)-th rising clk edge.
Each of the 20 ready rises must find the model's output within 0.1% of its final value. The
testbench also prints the shortest high or low time of fclk in clk periods, at codes 1 to 7
(``fclk_min_clk``, at least 1 clk period) and at code 0 (``fclk0_min_clk``, at least 0.5). At code
0 fclk is clk, whose phases are half a clk period, so one clk period cannot be had there by
construction. A phase counts at code 0 when code 0 is in effect at either of its ends. A zero
length phase, a glitch, reads 0.

The reset test (``benches/reset_tb.sv``) starts with rst_n, fsel and pd unknown, asserts rst_n,
then sets fsel and toggles pd twice during reset, releases at code 2, cycles pd once while ready
and resets again to code 0. Every clk edge after rst_n first falls is sampled, and an unknown
fclk, hold or ready fails it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - logic.failures
     - 0
     - 0
   * - logic.unknown_outputs (2622 samples)
     - 0
     - 0
   * - logic.fclk_min_clk (6525 phases)
     - 1.0000
     - at least 1
   * - logic.fclk0_min_clk (3483 phases, 15 cut by rst_n and left out)
     - 0.5000
     - at least 0.5

These are from ``signoff sim signoff/olobiquad.toml logic --corner tt_1p20V_27C`` of 2026-12-24,
which took 8.8 s of wall time in Icarus and no ngspice time.

Both planted logic faults fail ``logic_bench`` when their patch is applied to a copy of the
project and ``benches/logic.tcl`` is run there. The code register loading on every edge
(``seq_code_loads_running``) gives 5654 failures, the first when fsel changes at code 3, and it
also reads a zero-length fclk phase at code 0. Hold released one cycle early
(``seq_hold_one_short``) gives 1164 failures.

The divided sequencer on its cells
----------------------------------

``make seq-check`` runs the synthesised sequencer at typical from reset to ready at code 0, then
raises fsel0 while running, asserts pd after ready, releases it with code 1 taken, and runs until
hold falls at code 1 (165 us). Every change of fclk, hold, ready, the two synchronisers' outputs,
the pd request, code bit 0 and count bits 1 to 7 is compared with the RTL under the same
stimulus.

In the run of 2026-12-24 all 828 edges matched, none was missing or extra, and the largest delay
after the RTL edge was 1.006 ns, on the first fall of fclk at code 1. fclk stayed above 1.1995 V
through the restart at code 0 after reset and from the stop for pd to its first fall at code 1,
so neither restart dipped it. ngspice took 2755 s (the earlier check of 114 us on 12 registers
took 441 s), so it stays a make target and not a sign-off testbench.

Routed sequencer with the corner code
-------------------------------------

fsel and pd are timed as inputs with 100 ns of input delay, as rst_n is. fclk, hold and ready are
timed as outputs against the falling clk edge rather than the next rising one, because at code 0
fclk falls there and closes the clock generator's reset latch, so hold must have settled by
then. No register inside is clocked by fclk, so fclk needs no generated clock and is timed as an
output from clk. The routed block holds 26 registers among 192 cells, 30 of them repair
buffers, and its die is 149 um square at 20% utilisation.

In ``signoff sim signoff/olobiquad.toml flow --corner tt_1p20V_27C`` of 2026-12-24 the flow routed
in 81 s with no route violation. The worst setup slack was 147.54 ns (slow corner) and the worst
hold slack 0.1416 ns (fast corner), 0.4996 ns at the slow corner.

At code 0 the gate that makes fclk combines clk with the register that stops fclk. When fclk
restarts at code 0, clk must reach that gate before the register's output changes, or fclk
dips low for a moment. The flow's STA infers no clock-gating check there, so the margin was
read from the routed block with OpenSTA, one Liberty corner at a time and with the 5% derate.
At the fast corner clk has passed the gate by 0.21 ns after the edge at the latest and the
register's output arrives at 0.39 ns at the earliest, a margin of 0.18 ns. At the slow corner
the times are 0.49 ns and 0.92 ns, a margin of 0.43 ns. No row holds this margin, so it must be
read again whenever the block is routed anew.

Design failures of the corner code
----------------------------------

Short pd pulses ignored
   The first cut stopped fclk only if the synchronised pd was still high on the next fclk rising
   edge, so at code 7 a pd pulse shorter than 64 us left hold low and ready high while the bias
   block had been cut. The logic testbench's pulse of two clk periods caught it. A request
   register now keeps a pd seen while running until fclk has stopped.

Code loaded on the edge that restarts fclk
   The first cut loaded the code on every edge while stopped, including the edge that restarts
   fclk, so the mux select of fclk and the stop signal changed together and the gates could
   glitch fclk. The code now loads only while stopped and idle. The pd request keeps the
   sequencer idle for one edge after a stop, so a wake-up that follows a short pulse still takes
   the code.

Stubborn route violation at the side pins
   With pins on Metal3 at the side edges, the detailed router met a spacing error between clk and
   VDD and took 70 s of stubborn-tile iterations to clear it (159 s for the whole flow). With every
   pin on Metal2 at the top and bottom edges the flow takes 81 s.


Power-down
----------

pd (active high, vdd_dig logic) puts the filter to sleep. The sequencer forces hold, stops fclk
high at the next rising edge of fclk and drops ready, so phase 1 stays asserted, the reset
switches stay closed and no switch toggles. The bias block and the clock generator take pd as it
comes, without synchronisation, and the bias block makes its complement (pdb) with its own
inverter.

In the bias block the input diode's gate line (ibias) is pulled to vss, so every NMOS mirror is
off and the outside current runs to ground (a series switch that also cut the diode from ibias
was taken out, see the sign-off of the corner code and power-down). The PMOS mirror gates and PMOS bias
lines are pulled to vdd and the NMOS bias lines to vss. vcmi is pulled to vdd, and every virtual
ground follows it through the closed reset switches, so every follower and input device of both
OTAs is off and each OTA stack has at least one device off. vbcm is not held. The clock generator
holds sar low, so the SAR is not left on the output.

.. list-table:: Power-down switches
   :header-rows: 1

   * - Device
     - Node
     - In power-down
     - Size
     - Reason for the size
   * - xmoffib, xmoffbn, xmoffbnc, xmoffdr
     - ibias, vbn, vbnc, dr
     - to vss
     - NMOS 0.3 um / 0.13 um
     - minimum length leaks least in this kit
   * - xmoffgq, xmoffgr, xmoffbp, xmoffbpc
     - gq, gr, vbp, vbpc
     - to vdd
     - PMOS 0.5 um / 0.5 um
     - a few pA when off
   * - xmoffcmi
     - vcmi
     - to vdd
     - PMOS 1 um / 0.5 um
     - charges vcmi and the top plates well inside 2 us
   * - xn_sarpd, xp_sarpd (clock generator)
     - sar
     - to vss
     - NMOS 0.5 um, PMOS 4 um in series with the sar driver's own 2 um
     - the rising edge of sar slows only a little

When running, every switch is off. The NMOS pulls at minimum length leak less than longer ones
in the installed models, because the threshold voltage falls with length. A 1 um wide NMOS at
0.6 V of drain and 0 V of gate carried 15 pA at 0.13 um against 170 pA at 0.5 um (typical),
19 pA against 470 pA at ss_1p08V_85C and 10 pA against 74 pA at ff_1p32V_m20C. A 1 um by 0.5 um
PMOS carried 4 pA, 20 pA and 1.3 pA. The least current on a line with a switch is 1.7 uA (vcmi's
sink, typical).

The vcmi replica (shunt copy, follower copy and sink) has four times the fingers it had before
power-down existed, at the same current density, so vcmi is unchanged (0.5679839 V against
0.5679848 V in a hand operating point at typical) and its sink carries 1.7 uA instead of
0.43 uA. The bias block draws 1.3 uA more. The stronger sink is needed for wake-up, as follows.

When pd falls, the pulls release and the bias block restarts from ibias, since it has no
self-biased loop. The sequencer restarts fclk and runs hold (48 cycles) and ready (176 cycles
after hold) as after reset. The common-mode loops pull both integrators' outputs to vcm within a
few microseconds. The virtual grounds and vcmi come down from vdd through the replica's sink,
which also has to recharge the integrating capacitors, because the floating outputs leak towards
vss during power-down while the virtual grounds are held at vdd.

Power-down results
~~~~~~~~~~~~~~~~~~

Figures are from single ``signoff sim`` runs on the schematic with the extracted OTA
(2026-12-24). The ngspice times were read with ``scripts/bench_times.tcl`` on a machine shared
with other runs.

.. list-table:: Power-down current (uA), vdd and vdd_dig, 2 us and 100 us after pd rises
   :header-rows: 1

   * - Corner
     - at 2 us
     - at 100 us
     - vdd_dig part
     - ngspice time (s)
   * - tt_1p20V_27C
     - 0.101
     - 0.066
     - 0.023, 0.020
     - 31.2
   * - ss_1p08V_85C
     - 0.206
     - 0.040
     - 0.016, 0.015
     - 30.2
   * - ss_1p08V_m20C
     - 0.036
     - 0.015
     - 0.015, 0.014
     - 26.2
   * - ff_1p32V_m20C
     - 0.091
     - 0.061
     - 0.044, 0.033
     - 27.3

sar stays below 0.001 mV and ready below 0.0001 mV in power-down at every corner. The vdd_dig part
holds only the kit buffers of the sequencer's co-simulated view, not its flip-flops (see the open
points below).

.. list-table:: Wake-up at code 0, outputs starting at vss
   :header-rows: 1

   * - Corner
     - wake_cm (us)
     - wake_vg (mV), integrators 1 and 2
     - vcmi against the reference (mV)
     - ngspice time (s)
   * - tt_1p20V_27C
     - 4.59
     - 0.011, 0.036
     - 0.024
     - 387.4
   * - ss_1p08V_85C
     - 5.01
     - 0.42, 0.47
     - 0.43
     - 357.6
   * - ss_1p08V_m20C
     - 3.13
     - 0.57, 0.59
     - 0.57
     - 396.3
   * - ff_1p32V_m20C
     - 4.59
     - 0.43, 0.44
     - -0.42
     - 352.7

The planted fault (vcmi pulled to vss in power-down) read 148 uA at tt_1p20V_27C and 45 uA at
ss_1p08V_m20C in ``pd_current`` on a patched copy.

Running circuit with the power-down switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The running circuit was compared by one ``signoff sim`` run of each testbench below at
tt_1p20V_27C on an unchanged copy of the design before power-down and on the design with it
(``clkgen`` before the vcmi replica was widened, which it does not contain).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - With power-down
   * - ``clkgen.nonoverlap_ns``
     - 4.092, 4.154
     - 4.091, 4.149
   * - ``clkgen.sar_margin_ns`` (p2 to sar rising, sar falling to p2)
     - 4.075, 4.166
     - 4.172, 4.164
   * - ``clkgen.delay_ns``
     - 3.008, 3.006
     - 3.007, 3.004
   * - ``clkgen.idd_ua``
     - 4.6024
     - 4.6058
   * - ``loop_dm.pm_dm``, least of four
     - 62.6008
     - 62.6019
   * - ``loop_dm`` vcmi (V)
     - 0.567983
     - 0.567996
   * - ``fvf.pm_deg``
     - 58.544, 58.823
     - 58.544, 58.823
   * - ``vbcm_loop.pm_deg``
     - 55.319
     - 55.319
   * - ``output_stage`` static, peak (uA)
     - 27.372, 72.033
     - 27.372, 72.036
   * - ``output_stage.stack_margin_mv``, least
     - 60.879
     - 60.876
   * - ``startup`` (rail 1) cm1, cm2 error (mV)
     - -0.586, -0.645
     - -0.581, -0.639
   * - ``startup.cm_settle_us``
     - 5.206
     - 5.154
   * - ``startup.vg_cm_err_mv``
     - 2.325, 3.300
     - 2.460, 2.900
   * - ``offset`` sigma (mV), 50 samples
     - 1.471
     - 1.860
   * - ``offset.out_cm_err_mv``, mean and three sigma
     - -8.176, 7.599
     - -8.357, 7.038
   * - ``offset`` vcmi sigma (mV)
     - 5.7
     - 4.2

The sar driver's stacked PMOS delays the rising edge of sar by 0.1 ns. The ibias pin sits 5 mV
higher, so the testbenches' 1 Mohm carries 5 nA less, which moves vcmi by 13 uV. The wider vcmi
replica lowers vcmi's mismatch sigma from 6.6 mV (switches alone, same draws) to 4.2 mV and
moves the start-up figures by up to 0.4 mV. The offset figures
moved because the kit draws mismatch per device in netlist order, and the twelve new devices
shift every later draw. The earlier design with twelve inert devices of the same sizes in the
same places read 1.86007 mV and -8.3572 mV, against 1.860097 mV and -8.3572 mV with the switches
(before the replica was widened). Each figure is one estimate with about 10% standard error.

Power-down testbenches
~~~~~~~~~~~~~~~~~~~~~~

``pd_current`` runs the whole filter from power-up at code 0 and raises pd 1.5 us in, after
rst_n has released the sequencer. It reads the average current of vdd and vdd_dig together over
four clock periods from 2 us and from 100 us after pd rises, and prints both. The circuit is
static in power-down, so the deck lets the time step grow to 2 us. The clock runs from power-up
through the first reading, rests low from 5.52 us, and restarts in phase 1.5 periods before the
second reading (``alter`` of the harness's clock source), because in power-down it reaches only
the sequencer, whose current follows it at once. A run with the clock running throughout and the
step held at 5 ns read 0.0998 uA and 0.0673 uA at typical (396 s of ngspice time), against
0.1010 uA and 0.0655 uA with the clock at rest (31 s), before the vcmi replica was widened. The
deck also prints the highest level of sar and ready in power-down.

``wake`` starts from power-up with pd high, vcmi and the virtual grounds at vdd and the outputs
of both integrators at vss (``.ic``), lowers pd 1 us in and runs at the sign-off options until
hold falls, about 24.75 us after pd. ``meas/wake_post.tcl`` reads the time from pd falling until
both output common modes stay within 10 mV of vcm (``meas::cm_settle`` on the record from pd
falling), and each integrator's virtual-ground common mode at the last phase end of hold against
the vcmi of a second bias block in the deck that never powers down.

Both testbenches add a PMOS diode from the outside bias source's node to vbench. The harness's
ideal 10 uA source has no compliance, and with the series switch of the first cut it drove the
ibias pin to about 10 V through its 1 Mohm. A real PMOS source stops near its own supply, which
the diode stands in for whatever the bias block does in power-down.

Design failures of the power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vcmi too slow to come back after power-down
   With the earlier replica sink (0.43 uA at typical, about 0.3 uA at ss_1p08V_m20C), vcmi fell
   about 30 mV a microsecond at ss_1p08V_m20C and was still 9.7 mV above the reference when hold
   ended, with the outputs where power-up had left them (about 0.8 V). ``pd_current`` records
   showed the floating outputs leaking towards vss in power-down (0.79 V to 0.37 V within 100 us
   at typical, 0.73 V to 4 mV at ss_1p08V_85C), and from outputs at vss the virtual grounds ended
   hold 29.9 mV above the reference. The replica now has four times its fingers at the same
   density, which reads 0.59 mV there, and the testbench starts from outputs at vss.

The review's supply path was too weak to catch
   With the vcmi pull-up left out, one ``pd_current`` run (earlier replica) read 0.60 uA at 2 us
   and 0.16 uA at 100 us at typical and 0.058 uA at ss_1p08V_m20C, against 0.10 uA with it.
   That is about 0.15 uA a side, less than the 0.5 to 1 uA a side that the review of the
   power-down plan estimated for the earlier, larger OTA, and within the 1 uA row. The pull-up
   stays, and the planted fault pulls vcmi to the wrong rail instead.

Virtual grounds read against the filter's own vcmi
   The reset switches tie the virtual grounds to vcmi all through hold, so the first ``wake``
   run read 0.013 mV whether vcmi had come back or not. The testbench now reads them against a
   bias block that never powers down.

Charge tolerance in hold
   ``wake`` at 1 pC from 11 us to 24.5 us, as ``startup`` runs, took 233 s against 303 s at
   typical but moved the final output common modes by 1.5 mV and vcmi at the end of hold by
   1.6 mV. A run at 10 fC throughout took 264 s. The testbench keeps 1 fC.

Step capped by the print step
   ngspice caps the step at tstep when no maximum step is given, so the first ``pd_current``
   deck (``.tran 5n 104u``) took 396 s for a static circuit. The deck now gives a 2 us maximum
   step and rests the clock between the readings.

Open points of the power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sequencer enters the whole-circuit testbenches as a co-simulated view whose vdd_dig
current is only that of its kit buffers. Hand runs of the synthesised sequencer (115 cells,
25 flip-flops) in power-down with the clock running read 0.94 uA at tt_1p20V_27C, 1.52 uA at
ff_1p32V_m20C and 0.72 uA at ss_1p08V_85C from vdd_dig, mostly the flip-flops' clock load. With
the analog part this exceeds the 1 uA budget at typical and at ff_1p32V_m20C, which
``pd_current`` does not show. The sequencer would have to stop the clock of everything but its pd
synchroniser in power-down, and the row would need the cells' current.

``wake`` costs about 350 to 400 s a corner, about 1,500 s for the four corners, and
``pd_current`` about 30 s a corner, twice over with the planted fault.


Slow codes
----------

The corner code divides clk by 2^fsel, so the response is fixed in fclk cycles and only what
depends on absolute time changes with the code: charge lost at the virtual grounds and at the
cmfb nodes during a phase of up to 32 us, and flicker noise in band. Three testbenches show the
slow codes.

.. list-table::
   :header-rows: 1

   * - Testbench
     - What it runs
     - Rows
   * - ``codes``
     - one section (two OTAs, network, bias block, clock generator and the bench SAR) at code 0,
       then one slow cycle at code 7, and the real-number model at each of the eight codes with
       the OTA and the leakage of the same corner
     - code7_offset_shift, model_codes
   * - ``code3_response``
     - the whole circuit at code 3 (fclk = clk / 8), a step of 0.2 V differential in p2 after
       the fifth sample after hold, 60 samples
     - code3_response, code3_dc_gain

Block record of the slow codes
------------------------------

The cmfb nodes hold only charge, so the section starts with them at their code-0 value, read
once from a run of the block testbench at tt_1p20V_27C (0.21865 V). The sequencer leaves reset
at 0.6 us, as in the whole-circuit harness. Hold is asserted for the first 3 us, which ties the
virtual grounds to vcmi and shorts each integrator's outputs, and the section then runs at code
0 with zero input until 8.05 us. rst_n of the sequencer falls there, in a phase 1 while clk is
high, which stops fclk high at once, and the sequencer takes code 7 while stopped. The slow phase
1 lasts 33.5 us and the slow phase 2 32 us. The testbench fails if either integrator's output
common mode is more than 10 mV from vcm where the droop windows start, because the droop would
then include the common-mode loop's recovery.

The droop of an integrating capacitor is the change of its voltage (output less virtual ground)
over a half period of fclk. It is taken from a least-squares slope in the settled part of each
slow phase (3 us after the phase starts to 0.3 us before it ends), at instants midway between
clk edges. The charge a cycle at code 0 is the same current over the code-0 half periods. The
worst side of each integrator is taken as unmatched, and the loop's DC solution carries it to the
differential output: CI1 / Cfb = 13.7 for integrator 1 and Cd CI2 / (Ca Cfb) = 23.6 for
integrator 2. A netlist symmetric between its sides leaks equally on both, so this bound is what
the row holds, not a differential figure that would read zero. The cmfb droop is the change of
the output common mode less cmfb, which is the charge on the sense capacitors. When the output
common mode moves, the virtual ground follows it through the integrating capacitor and its own
parasitic capacitance takes some charge, which this measure counts as lost. At ff_1p32V_m20C,
where cmfb droops 10.8 mV in phase 2, integrator 2's droop changes sign between the phases,
so part of its figure there is that redistribution rather than leakage.

The model takes the worst side's current into each virtual ground as a differential current and
adds its charge over every half period. Its own offset shift from code 0 to code 7
(``model_offset_shift_mv``) comes from the constant term of the fitted step response and agrees
with the testbench's bound, which checks the two against each other. At code 0 the model is
unchanged: its tone and step records at tt_1p20V_27C are identical to those of the model before
the change, bit for bit.

Results of the slow codes
-------------------------

The figures below are from ``signoff sim signoff/olobiquad.toml codes --corner CORNER`` of
2026-12-24 on the extracted OTA and the schematic bias block, clock generator and switches,
and from ``signoff sim signoff/olobiquad.toml code3_response`` at the corners named. The
droops are those of the p side over a 32 us half period at code 7. The n side agrees within
1 uV on the integrators and 9 uV on cmfb.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_m20C
     - ss_1p08V_85C
     - ff_1p32V_m20C
   * - integrator 1 droop in p1 / p2 (uV)
     - -125.0 / -236.0
     - -48.8 / -47.4
     - -379.7 / -1327.1
     - -123.5 / -1033.7
   * - integrator 2 droop in p1 / p2 (uV)
     - -92.2 / -174.5
     - -57.6 / -72.0
     - -180.2 / -567.6
     - 113.9 / -443.7
   * - cmfb1 droop in p1 / p2 (uV)
     - 549 / -1264
     - 245 / 103
     - -2297 / -5050
     - 1254 / -10828
   * - leakage into a virtual ground, integrator 1 / 2 (pA)
     - 11.1 / 10.6
     - 3.2 / 5.6
     - 57.6 / 32.7
     - 32.1 / 11.9
   * - offset bound at code 0 / code 7 (mV)
     - 0.088 / 11.23
     - 0.034 / 4.37
     - 0.320 / 40.99
     - 0.185 / 23.66
   * - code7_offset_shift (mV, limit 1)
     - 11.14
     - 4.33
     - 40.67
     - 23.48
   * - model offset shift, code 7 less code 0 (mV)
     - -11.38
     - -4.40
     - -41.79
     - -24.24
   * - model_codes, worst of eight codes (dB)
     - -3.0474
     - -3.0450
     - -3.0567
     - -3.0408
   * - ngspice time of the block record / of the testbench (s)
     - 197.3 / 217.6
     - 217.5 / 255.9
     - 200.7 / 233.9
     - 232.9 / 260.1

The model's gain at f_c is the same for every code to four decimals, because the leakage only
adds a constant input that the fit's offset term takes. The output common mode of each
integrator lay within 3.7 mV of vcm where the droop windows start at every corner.

.. list-table::
   :header-rows: 1

   * - code3_response
     - gain at f_c (dB)
     - DC gain (dB)
     - hold released (us)
     - ngspice time (s)
   * - ss_1p08V_85C
     - -3.0568
     - -0.0143
     - 189.75
     - 491.1
   * - ss_1p08V_m20C
     - -3.0305
     - -0.0076
     - 189.75
     - 504.3

The rows are held at ss_1p08V_85C alone, since a second corner would add about 500 s to a
sign-off run already near its budget. The ss_1p08V_m20C run was made once, outside the rows.

The first code-3 run, with a 5 ns step cap and 70 samples after hold, took 8 minutes of wall
time on the 188 us before hold falls alone on the shared machine and was stopped. The 50 ns step cap lets ngspice take long steps
in the three quiet clk periods of every fclk half period.

Design failures of the slow codes
---------------------------------

Gate current of the input quad sets the code-7 offset
   At tt_1p20V_27C every virtual ground takes about 11 pA, the same on both sides, and the
   integrating capacitors droop 92 to 237 uV in a 32 us phase against the 6 to 13 uV that the
   budget allows. At that corner the droop has the same sign in both phases while the output
   common mode moves in opposite directions, so most of it is charge that enters the virtual
   ground, not a common-mode redistribution. It is gate tunnelling of the two 16 um2 PMOS gates (32 um / 0.5 um, eight
   fingers) on each virtual ground: a hand operating point of one of them at tt_1p20V_27C, with
   its gate at 0.564 V, source and well at an estimated 0.95 V and drain at 0.3 V, gives 6.5 pA
   out of the gate. Treated as unmatched, it
   bounds the code-7 shift at 11.1 mV against 1 mV at typical, 40.7 mV at ss_1p08V_85C and
   4.3 mV at ss_1p08V_m20C. Not mended, so code7_offset_shift is missed at every corner. A real mismatch of the gate
   current between the sides is a fraction of it, but the row holds the unmatched bound. A fix
   must cut the gate area on the virtual grounds or its current (smaller or thick-oxide input
   devices, at the cost of offset, noise or headroom) or keep the slowest codes out of the range.

The transistor divider stopped ngspice
   A ripple divider of seven sg13g2_dfrbp_1 flip-flops and a sg13g2_mux2_1 made the slow clock
   in the first block testbench. In every whole-section run ngspice stopped with "Timestep too
   small" 0 to 0.6 ns into a clk edge of the slow phase, at 5.5 to 26 us, whatever was tried: a
   kit buffer in front of the divider, 2 ns edges, step caps of 5, 20 and 50 ns, trtol = 1,
   maxord = 1, method = trap, KLU, itl4 = 100, rshunt = 1e14 and cshunt. The divider alone ran
   140 us. The block testbench now takes fclk from the sequencer, co-simulated as in every
   whole-circuit run, with its kit buffers at the inputs and outputs.

Operating point of the block at ss_1p08V_m20C
   With ``.ic`` on the virtual grounds, the integrator outputs and the cmfb nodes (their
   tt_1p20V_27C values), gmin and source stepping failed at ss_1p08V_m20C, where vcmi is
   0.31 V against 0.57 V at typical. Only the cmfb nodes are now set. The outputs then start
   near 1.06 V at that corner, and hold and the code-0 cycles bring them back before the slow
   cycle.

The sequencer missed a reset released before the first clk edge
   With rst_n released at 0.1 us, before the first clk edge, the co-simulated sequencer never
   took its reset and held fclk low, so the section sat in phase 2 until the code switch and
   the outputs kept the common mode of the operating point (0.33 V at ss_1p08V_85C, where the
   code-7 droop windows read 268 mV of common-mode error). rst_n is now released at 0.6 us, as
   in the whole-circuit harness, and the testbench checks the common mode.

Phase length of the model at a divided clock
   The model's settling span was a fixed 240 ns. It is now 240 ns plus the clk periods by which
   the half period exceeds 250 ns, which leaves code 0 exactly as it was.


Sequencer clock gate
--------------------

In power-down the filter must draw at most 1 uA from vdd and vdd_dig together with the clock
running. The sequencer's flip-flops took most of that on their own, because each one's clock
input toggles with clk whether its state changes or not. The sequencer therefore clocks every
register except the power-down synchroniser through the kit's integrated clock gate
(sg13g2_lgcp_1, instance ``clock_gate``), which stops them while the filter is powered down and
fclk is stopped.

The gate's enable is registered logic only, and the gate's own latch holds it through the high
phase of clk, so the gated clock has no glitch.

.. list-table::
   :header-rows: 1

   * - Register
     - Clock
     - Reason
   * - pd_sync (2 bits)
     - clk
     - must see pd fall to wake up
   * - sync, request, code, stopped, divided, half_count, count, hold, ready (24 bits)
     - gated_clk
     - constant in power-down, except code

The gate is closed when fclk is stopped, both stages of the pd synchroniser read high and no
request is pending (``enable = !(stopped && pd_sync[1] && pd_sync[0] && !request)``). Two edges
matter:

* After the stop, the request is still set for one edge, and the gate stays open for that edge so
  that the request is cleared. Otherwise it would survive the power-down and keep the sequencer
  idle after wake-up.
* When pd falls, pd_sync[0] falls first and opens the gate one edge before idle ends. The code
  register therefore loads fsel on the last idle edge, exactly as without the gate, and the
  wake-up takes the code that is present then.

While the gate is closed, the code register keeps the code of the last open edge instead of
following fsel. Nothing reads it then, because fclk, hold and ready are forced by the stop, and
it is loaded again before fclk restarts. The reset synchroniser is gated too. It reads 11 whenever
pd_sync[1] is high, because both are cleared by rst_n and the pd synchroniser cannot reach its
second stage sooner. rst_n clears every register asynchronously whatever the gate does.

Simulation of the clock gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Icarus has no model of the kit cell, so ``benches/sg13g2_lgcp_1.sv`` stands in for it (a latch
transparent while CLK is low, and an AND). It is compiled with the RTL by the logic testbench,
the reset test, the model testbench, ``make seq`` (the co-simulated view) and ``make
seq-check``. It is not part of the product. Synthesis and the flow take the kit's cell from its
Liberty.

``tclsh benches/logic.tcl model/olobiquad_model.sv`` gives the same figures as before the gate: failures 0, unknown_outputs 0, fclk_min_clk 1.0000 and fclk0_min_clk 0.5000.
The co-simulated view runs the same RTL with the stand-in. With it, ``pd_current`` at
tt_1p20V_27C reads 0.1008 uA as before, and ``wake`` at tt_1p20V_27C gives wake_cm 4.59 us and
wake_vg 0.011 mV and 0.036 mV, as in the power-down notes (runs ``/tmp/gate/pd_cosim_tt`` and
``/tmp/gate/wake_tt``).

Both planted logic faults were regenerated against the new RTL with their first lines unchanged.
Applied to a copy and run through ``benches/logic.tcl``, ``seq_code_loads_running`` gives 5654
failures and ``seq_hold_one_short`` gives 1164, the counts they gave before.

Power-down current of the sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Whole-circuit testbenches, ``pd_current`` among them, see the sequencer as its co-simulated view,
which draws only its kit buffers' current. A deck bench cannot take the synthesised netlist
instead, because signoff gives every deck the library's olobiquad_seq and drops the deck's own
definition of it, even when the bench's ``cell`` list leaves the sequencer out. The
``seq_pd`` bench (``benches/seq_pd.tcl`` with ``benches/seq_pd.spice``) is therefore a command
bench that runs the synthesised netlist on its kit cells alone. It releases rst_n at 0.6 us at
code 0, raises pd at 1.5 us and averages the vdd_dig current from 4.5 us to 6.5 us (four clock
periods), after fclk has stopped and the gate has closed. The script fails unless fclk and hold
are high, ready low and clk running through that window.

Its row, ``seq_pd_current``, allows 0.79 uA, which is the 1 uA less the analog part's worst
figure in ``pd_current`` (0.21 uA).

.. list-table::
   :header-rows: 1

   * - Corner
     - Without the gate (uA)
     - With the gate (uA)
   * - tt_1p20V_27C
     - 0.963
     - 0.120
   * - ff_1p32V_m20C
     - 1.559
     - 0.211
   * - ss_1p08V_m20C
     - not run
     - 0.074
   * - ss_1p08V_85C
     - not run
     - 0.089

The figures are from ``signoff sim -j 1 signoff/olobiquad.toml seq_pd`` of 2026-12-24, the
first column on the RTL before the gate (runs ``/tmp/gate/seq_pd_before_*``), the second on this
RTL (runs ``/tmp/gate/seq_pd_gated_*``). The runs with the gate took 109 s to 130 s of ngspice
time, so the row costs about 480 s at four corners. At ss_1p08V_m20C the operating point needed
source stepping.

Routed sequencer with the clock gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate is a clock-gating check for OpenSTA, which reads the cell's Liberty, so its enable is
timed by the flow like any register input. The routed block holds 190 cells, 26 registers and the clock gate among them, with 39 repair buffers and 10 clock buffers, on a die of 21,553 um2.

In ``tclsh benches/flow.tcl`` of 2026-12-24 the flow routed in 82 s with no route
violation. The worst setup slack was 147.51 ns (slow corner) and 148.68 ns (fast), and the worst hold
slack 0.1391 ns (fast corner) and 0.4883 ns (slow), all with the 5% derate. The gate's own check,
read from the routed block with OpenSTA one Liberty corner at a time, has a hold slack of
0.88 ns (slow) and 0.31 ns (fast).

At code 0 the gate that makes fclk combines clk with the stop register, and clk must reach it
before the register's output changes. In the routed block clk has passed that gate 0.42 ns after
the edge at the latest and the register's output arrives at 1.08 ns at the earliest at the slow
corner, a margin of 0.66 ns. At the fast corner the times are 0.18 ns and 0.46 ns, a margin of
0.28 ns. As before, no row holds this margin, so it must be read again whenever the block is
routed anew.

Design failures of the clock gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tree builder delayed clk at the fclk gate
   With the flow's default arguments the tree builder balanced the leaves on clk against those
   behind the clock gate and put seven delay buffers on clk ahead of the gate that makes fclk.
   clk then reached that gate 1.36 ns after the edge at the slow corner, while the stop
   register's output arrived at 1.11 ns (0.57 ns and 0.47 ns at the fast corner), so fclk could
   dip at a restart at code 0. The flow's slacks did not show it, because no check covers that
   gate. ``-delay_buffer_derate 0`` left all ten delay buffers in place, and moving the stop
   register onto clk was not enough either, since the gate's clk input stayed behind the delay
   buffers (a margin of -0.40 ns at the slow corner). The tree is now built with
   ``-no_insertion_delay`` (``CTS_ARGS`` in ``flow/config.mk``), which inserts none.

The whole circuit on the synthesised sequencer did not converge
   ``pd_current`` was first made a command bench that runs the whole circuit with the
   synthesised sequencer in place of the co-simulated view. It passed at tt_1p20V_27C
   (0.344 uA), but took 168 s of ngspice time against about 30 s, and stopped with "Timestep too
   small" at a clk edge at ff_1p32V_m20C, and with the sequencer without the gate at
   tt_1p20V_27C. reltol=1e-4 or trtol=1 carried the ff run further but not to the end. That
   version was not kept, and the sequencer is measured alone in ``seq_pd`` with its time step
   capped at 5 ns, as in ``make seq-check``.

Open points of the clock gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* ``pd_current`` still sees the co-simulated view, so the whole filter's power-down current is
  the sum of two rows, not one simulation.
* ``make seq-check`` was not run on the gated sequencer, so its edge-by-edge comparison of the
  cell netlist with the RTL does not cover the gate yet.


Sign-off of the corner code and power-down
------------------------------------------

The clean-clone ``.ci/run`` on commit 45204bf (2026-12-24, empty HOME, 53 min 45 s on 8 cores)
ended SIGNOFF FAIL for the filter, with three design failures:

Operating point of the bias block's input switch
   ``loop_cm`` found no operating point at ss_1p08V_m20C (gmin and source stepping and the
   transient operating point failed) and took 630 s doing so, and it struggled at typical and
   at ff_1p32V_m20C. Operating-point runs of its deck with the bias block varied showed that the
   series NMOS that cut the input diode from ibias failed together with the vcmi replica at four
   times its fingers, while either change alone converged, and that neither a wider nor a shorter
   switch, nor a compliance clamp on the bench's current source, nor ngspice's stepping options
   helped. The series switch was taken out. In power-down the diode's gate line is pulled to vss,
   so the outside 10 uA runs to ground, outside the vdd and vdd_dig current. The cut that review
   P4 asks for stays in ``signoff/pending``. ``signoff sim`` of ``loop_cm`` at ss_1p08V_m20C then
   read 87.82 degrees, as on commit 4cc1b41, and the other three corners found their operating
   points in 20 to 65 s (88.21 degrees at worst).

Common-mode feedback stopped during reset
   7 of the 8 ``startup_ramp`` records ended with the common mode still settling, because the
   sequencer held fclk high while rst_n was low, so the switched-capacitor CMFB was not refreshed
   until the release at 10.6 us (14.6 us at tt_1p20V_27C, rail 0, 8.3 mV off at the end of the
   record). fclk now passes clk until the reset synchroniser releases, in the RTL and in the
   co-simulated view, and is held high only in power-down. ``signoff sim`` of ``startup_ramp`` at
   tt_1p20V_27C, rail 0, then read 8.69 us and -0.87 and -0.90 mV (8.10 us on commit 4cc1b41),
   and 9.19 us at ss_1p08V_m20C, rail 0,
   and ``startup`` at tt_1p20V_27C, rail 1, read 5.04 us, -0.43 and -0.50 mV and ``vg_cm`` up
   to 3.06 mV, against 5.15 us, -0.02 and -0.09 mV and 3.30 mV in the run on 45204bf.
   ``wake`` at ss_1p08V_m20C read 2.24 us and 0.53 mV, ``pd_current`` at tt_1p20V_27C
   0.105 uA, and the routed sequencer 147.3 ns of setup and 0.136 ns of hold slack.

Operating point of the codes block
   The ``codes`` block at ss_1p08V_m20C found its operating point only through ngspice's
   transient operating point, after gmin and source stepping failed, and the project's log check
   refused that. The check now accepts an operating point that the transient operating point
   finds, and still refuses a run where it fails as well.

Operating point of the codes block at ss_1p08V_m20C
   After the log check's change the ``codes`` block still found no operating point at
   ss_1p08V_m20C: ``signoff sim`` of 2026-12-24 on commit 364d8e5 failed in gmin stepping,
   source stepping and the transient operating point alike. The last node voltages of the failed
   run were NaN everywhere. Operating-point runs of its deck, one change at a time: no ``.ic``
   on the cmfb nodes, ``srcsteps`` and ``gminsteps`` of 100, ``itl1`` of 1000, nodesets on the
   virtual grounds and outputs, and the bench SAR taken out all failed; the sequencer replaced by
   a plain wire from clk to fclk converged, and so did ``.nodeset`` in place of ``.ic`` on the
   cmfb nodes, but its operating point put the outputs at 1.16 V, so the code-0 cycles did not
   settle them by the droop windows and the offset shift read 12.37 mV at tt_1p20V_27C against
   11.11 mV. ``.options noopiter``, which skips ngspice's first plain Newton solve and goes
   straight to gmin stepping, found the operating point at every corner and the same one at
   tt_1p20V_27C (11.115 mV against 11.105 mV), and the deck now sets it. The series switch of
   the bias block's input diode (``bias_cut``) was tried again with ``noopiter`` in ``loop_cm``:
   its operating point still failed at ss_1p08V_m20C, in 567 s, so the switch stays out.

Run time of the corner code and power-down
------------------------------------------

The clean-clone run on commit 45204bf needed 13,847.7 s of ngspice time against 9,900 s. Four
changes shorten it, each read against the deck before it and against a reference run at
reltol = 1e-5, chgtol = 1e-17 and trtol 1. All runs below are ``signoff sim`` runs at
tt_1p20V_27C of 2026-12-24 on the schematic OTA, while two to seven other runs shared the
machine, so the times compare only roughly.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Settings
     - Time (s)
     - Figures
   * - wake
     - reference
     - 3171.3
     - wake_cm 4.871 us; wake_vg 0.0215 mV; vcmi 0.0097 mV from the reference block's
   * - wake
     - sign-off options, 1 fC (the deck before)
     - 318.1
     - 4.840 us; 0.0187 mV; 0.0070 mV
   * - wake
     - chosen: 100 fC
     - 146.0
     - 4.751 us; 0.0149 mV; -0.0008 mV
   * - wake
     - 1 pC
     - 88.9
     - 4.826 us; 0.449 mV; -0.418 mV
   * - wake
     - 1 fC to 7 us, 1 pC to 24 us, 10 fC to the end
     - 164.0
     - 4.840 us; 0.611 mV; 0.583 mV
   * - wake
     - 1 fC with a 50 ns step cap
     - 305.6
     - 4.838 us; 0.0547 mV; -0.0426 mV
   * - wake
     - 1 pC with a 50 ns step cap
     - 55.3
     - none: the co-simulated sequencer stopped on time reversal
   * - codes, block record
     - reference, noopiter
     - 2078.0
     - offset shift 11.085 mV; leakage 11.06 and 10.54 pA
   * - codes, block record
     - sign-off options, noopiter
     - 245.5
     - 11.115 mV; 11.08 and 10.57 pA
   * - codes, block record
     - chosen: noopiter, 100 fC
     - 104.6
     - 11.005 mV; 10.99 and 10.45 pA
   * - startup, rail 1
     - reference
     - 4157.0
     - 5.047 us; vg_cm 0.69 and 1.60 mV
   * - startup, rail 1
     - first 10 us at 1 fC (the deck before)
     - 247.9
     - 5.041 us; vg_cm 2.49 and 3.06 mV
   * - startup, rail 1
     - chosen: first 10 us at 10 fC
     - 207.3
     - 5.022 us; vg_cm 2.49 and 3.06 mV
   * - startup, rail 1
     - first 10 us at 100 fC
     - 170.8
     - 4.887 us; vg_cm 2.49 and 3.06 mV

``wake`` kept the sign-off options through its 26 us, so it ran at 1 fC all through; 100 fC
halves it and stays within 0.12 us and 0.007 mV of the reference, while any span at 1 pC moves
vcmi and with it ``wake_vg`` by about half a millivolt, which does not recover by the end of
hold. The ``codes`` block at 100 fC reads its offset shift 0.08 mV under the reference, and
model_codes the same to the printed digit. ``startup`` keeps its 1 pC span and its 100 fC after
hold; its first 10 us at 10 fC read the settling time 0.025 us from the reference, where 100 fC
read 0.16 us early. 10 fC was chosen first and went through the clean-clone run on commit
26e2267; that run read 10,272.5 s of ngspice time with ``code3_response`` failed early (below),
so ``startup`` was moved to 100 fC as well. ``signoff sim`` runs at rail 0 of 2026-12-24 at
100 fC against the 10 fC figures of that clean-clone run:

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 fC (us)
     - 10 fC (us)
     - Time at 100 fC, 10 fC (s)
   * - tt_1p20V_27C
     - 4.708
     - 4.711
     - 125.1, 215.4
   * - ss_1p08V_m20C
     - 3.674
     - 3.692
     - 119.9, 216.2
   * - ss_1p08V_85C
     - 4.751
     - 5.019
     - 136.9, 233.2
   * - ff_1p32V_m20C
     - 4.713
     - 4.704
     - 131.2, 225.8

The clean-clone run had eight runs sharing the machine and these four, so part of the time
difference is load. The settling time reads up to 0.27 us early at 100 fC, against a 20 us row.

The model testbench's transistor record (hold, then a 0.1 V step and 40 samples) ran at 1 pC
until just before hold falls and at 100 fC after. It now runs at 1 pC throughout, as the
``response`` testbench does. ``signoff sim`` of ``model`` on 2026-12-24 read the circuit's gain
at 20 kHz at -3.0565 dB at tt_1p20V_27C and -3.0408 dB at ff_1p32V_m20C, against -3.0446 and
-3.0462 dB in the clean-clone run on commit 26e2267, so model_match moved by 0.012 and 0.005 dB
against its 0.2 dB, and the record took 128 to 132 s instead of 176 to 183 s. No tight reference
of this record was run; the ``response`` testbench's reference (the start-up window above)
is the same circuit with a 0.2 V step. The vg_cm figure is made after hold and does not change with the first
span; it reads up to 1.8 mV above the reference, against 10 mV, since the 1 pC span (the
start-up window above) leaves vcmi a little off at the release.

``seq_pd`` reads its average over two clk periods in power-down instead of four, so its deck
ends at 5.5 us instead of 6.5 us: every period in power-down is the same, and one run of the
longer deck at tt_1p20V_27C (sequencer of commit 45204bf) read 0.11989 uA over the first two
and 0.11974 uA over all four. The deck took 77.0 s instead of about 103 s.

Attempts on the code-7 offset shift
-----------------------------------

The bound needs less than about 1 pA into each virtual ground at typical (11 to 14 pA
measured) and 1.4 pA at ss_1p08V_85C (38 to 66 pA). Operating points of the OTA alone with its
bias block (the ``ota_op`` deck with current meters in its input resistors, 2026-12-24) put the
gate current of each input at 9.3 pA at tt_1p20V_27C, 19.4 pA at ff_1p32V_m20C, 3.6 pA at
ss_1p08V_m20C and 3.5 pA at ss_1p08V_85C, so the input quad carries most of the leakage at
typical and fast but little of it at the hot corner, where the switches on the node carry the
rest. Three attempts, each a ``signoff sim ... codes --schematic`` run of 2026-12-24 against
the unchanged schematic (14.08 mV at tt_1p20V_27C, 46.86 mV at ss_1p08V_85C), are recorded in
``signoff/attempts``:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Bound (mV)
     - Leakage (pA)
   * - input quad at 16 um / 0.5 um, half the gate area
     - tt_1p20V_27C
     - 10.67
     - 10.88 and 9.97
   * - input quad as thick-oxide sg13_hv_pmos, no gate tunnelling
     - tt_1p20V_27C
     - 5.18
     - 5.79 and 4.46
   * - every switch at 0.26 um
     - ss_1p08V_85C
     - 51.36
     - 72.51 and 41.43

Even with no gate current at the inputs the switches leave 4.5 to 5.8 pA at typical, and
longer switches leak more at the hot corner. The row is out of reach with these switches at
this integrating capacitance and stays printed as unmet with its figures from the sign-off run.

Design failures of the run-time changes
---------------------------------------

Step collapse of code3_response in the supply ramp
   The clean-clone ``.ci/run`` on commit 26e2267 (2026-12-24) lost ``code3_response`` at
   ss_1p08V_85C: ngspice stopped with "timestep too small" at 89.6 ns, in the 200 ns supply
   ramp, on node vcm. The deck ran from time 0 at 1 pC with its 50 ns step cap, and since fclk
   passes clk while rst_n is low the clock generator now switches inside the ramp. A 3 us cut of
   the deck failed the same way, and passed with a 5 ns step cap or with the first microsecond
   at the sign-off options. The deck now runs its first microsecond at the sign-off options, then
   1 pC to 188 us and 100 fC after. ``signoff sim`` of 2026-12-24 at ss_1p08V_85C then read
   -3.0546 dB at 2.5 kHz and -0.0154 dB DC (-3.055 and -0.015 dB on commit 45204bf) in 441 s.

The clean-clone ``.ci/run`` on commit 55fba01 (2026-12-24, empty HOME, 8 cores) ended SIGNOFF
OPEN for the filter and SIGNOFF PASS for the OTA in 38 min 53 s, with 8,938.7 s of ngspice time
(``make times``). Its spec group took 1,437 s of wall time, of which the last 344 s ran
``code3_response`` alone: rows run in the configuration's order, and the code-3 rows came last.
With the slow-code rows moved ahead of the project's other rows, the run on commit 8f70a95 read
the same figures, took 1,172 s in the spec group, 649 s in the faults (the replica fault's four
model runs one after another, 578.9 s of them), 32 min 36 s in all and 8,763.4 s of ngspice time.
