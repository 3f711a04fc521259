Slow codes
==========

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

Block record
------------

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

Results
-------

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

Design failures
---------------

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
