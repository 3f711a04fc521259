Power-down
----------

pd (active high, vdd_dig logic) puts the filter to sleep. The sequencer forces hold, stops fclk
high at the next rising edge of fclk and drops ready, so phase 1 stays asserted, the reset
switches stay closed and no switch toggles. The bias block and the clock generator take pd as it
comes, without synchronisation, and the bias block makes its complement (pdb) with its own
inverter.

In the bias block an NMOS switch in series with the input diode opens and the diode's gate line
(ib) is pulled to vss, so the outside current no longer enters. The PMOS mirror gates and PMOS bias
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
   * - xmcut
     - ibias to ib
     - open
     - NMOS 20 um / 0.5 um, 4 fingers
     - about 10 mV of drop at 10 uA at ss_1p08V_m20C
   * - xmoffib, xmoffbn, xmoffbnc, xmoffdr
     - ib, vbn, vbnc, dr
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
sink, typical). The series switch is outside the mirror, so its drop only lifts the ibias pin.
Hand operating points of the bias block read 5.3 mV of drop at typical and 11 mV at
ss_1p08V_m20C, and every bias voltage within 1 uV of the block without switches at typical. The
outside source's 1 Mohm turns the drop into 5 to 11 nA (0.1%) less bias current.

The vcmi replica (shunt copy, follower copy and sink) has four times the fingers it had before
power-down existed, at the same current density, so vcmi is unchanged (0.5679839 V against
0.5679848 V in a hand operating point at typical) and its sink carries 1.7 uA instead of
0.43 uA. The bias block draws 1.3 uA more. The stronger sink is needed for wake-up, as follows.

When pd falls, the series switch closes and the bias block restarts from ibias, since it has no
self-biased loop. The sequencer restarts fclk and runs hold (48 cycles) and ready (176 cycles
after hold) as after reset. The common-mode loops pull both integrators' outputs to vcm within a
few microseconds. The virtual grounds and vcmi come down from vdd through the replica's sink,
which also has to recharge the integrating capacitors, because the floating outputs leak towards
vss during power-down while the virtual grounds are held at vdd.

Results
~~~~~~~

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

Running circuit
~~~~~~~~~~~~~~~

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

Testbenches
~~~~~~~~~~~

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

Both testbenches add a PMOS diode from the outside bias source's node to vbench. With the input
diode cut, the harness's ideal 10 uA source would otherwise drive the ibias pin to about 10 V
through its 1 Mohm. A real PMOS source stops near its own supply.

Design failures
~~~~~~~~~~~~~~~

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

Open points
~~~~~~~~~~~

The sequencer enters the whole-circuit testbenches as a co-simulated view whose vdd_dig
current is only that of its kit buffers. Hand runs of the synthesised sequencer (115 cells,
25 flip-flops) in power-down with the clock running read 0.94 uA at tt_1p20V_27C, 1.52 uA at
ff_1p32V_m20C and 0.72 uA at ss_1p08V_85C from vdd_dig, mostly the flip-flops' clock load. With
the analog part this exceeds the 1 uA budget at typical and at ff_1p32V_m20C, which
``pd_current`` does not show. The sequencer would have to stop the clock of everything but its pd
synchroniser in power-down, and the row would need the cells' current.

``wake`` costs about 350 to 400 s a corner, about 1,500 s for the four corners, and
``pd_current`` about 30 s a corner, twice over with the planted fault.
