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

Testbenches
-----------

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

Sequencer on its cells
----------------------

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

Routed sequencer
----------------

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

Design failures
---------------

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
