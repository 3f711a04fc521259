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

Simulation
~~~~~~~~~~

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

Routed sequencer
~~~~~~~~~~~~~~~~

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

Design failures
~~~~~~~~~~~~~~~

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

Open points
~~~~~~~~~~~

* ``pd_current`` still sees the co-simulated view, so the whole filter's power-down current is
  the sum of two rows, not one simulation.
* ``make seq-check`` was not run on the gated sequencer, so its edge-by-edge comparison of the
  cell netlist with the RTL does not cover the gate yet.
