# olobiquad

olobiquad is a fully differential switched-capacitor low-pass filter for the neural biopotential
channel of a wearable sensor chip. It is a second-order Butterworth section clocked at 2 MHz with
its -3 dB corner at 20 kHz and unity DC gain, and it drives the 2 pF sampling capacitor of a SAR
ADC on each side. It is built on IHP SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to
85 C).

Its OTA has a PMOS flipped-voltage-follower class-AB input pair whose quiescent current is set by
a device ratio and grows with the square of the input. The two input currents are copied into
cascoded output branches, where each output sinks a copy of one and sources a copy of the other,
so the OTA slews with little static current and the copies' common mode cancels. Common-mode
feedback is switched-capacitor.

A 3-bit corner code divides the clock by 2^fsel before the clock generator, which moves the
corner from 20 kHz down to 156.25 Hz at a 2 MHz clock, since the response is fixed in clock
cycles. A power-down input stops the divided clock in phase 1, holds the integrators cleared and
switches the bias block off.

```
                 ibias 10 uA              vcm 0.6 V
                     |                        |
                +---------+  vbn vbnc vbpc vbp vbcm vcmi
                |  bias   |-------------------------------------+
                +---------+                                     |
 clk, fsel, pd --> sequencer --> fclk --> clock generator --> p1 p1d p2 p2d, complements, rst, sar
                             +--> hold                                  ready --> ready
                                                                |
 inp/inn --Cin--> [ integrator 1: OTA, CI1, Cd ] --v1--Ca--> [ integrator 2: OTA, CI2 ] --> outp/outn --> SAR
                        ^                                                              |
                        +---------------------------- Cfb <-----------------------------+
```

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.2 V for the OTAs, bias and clock generator |
| vdd_dig | supply | 1.2 V for the sequencer |
| vss | supply | ground |
| clk | input | 2 MHz, the rising edge starts phase 1 |
| rst_n | input | active-low reset, asserted from power-up until the supplies and clock are up; asynchronous assert, synchronised release |
| fsel0, fsel1, fsel2 | input, vdd_dig | corner code, f_c = 20 kHz / 2^fsel at a 2 MHz clock; read while rst_n is low or pd is high, stable from two clock periods before either is released |
| pd | input, vdd_dig | power-down, active high, held for at least two clock periods; ready and sar fall, and ready rises again after hold once pd is released |
| ibias | input | 10 uA into the block |
| vcm | input | 0.6 V signal and output common mode; the filter switches about 0.9 pF onto it in phase 2 and 0.6 pF in phase 1, and every testbench drives it through 100 ohm |
| inp, inn | input | vcm +- 0.2 V |
| outp, outn | output | vcm +- 0.2 V, valid at the end of phase 1 |
| sar | output | SAR sampling-switch drive, high inside phase 1 |
| ready | output | high when the output is valid after reset |

## Results

Every figure below is from the `.ci/run` sign-off run on a clean clone on 2026-12-24 on commit
55fba01 (empty HOME, 8 cores). It ended SIGNOFF OPEN for `signoff/olobiquad.toml`, every failed
row being on the pending list (stack_margin and ota_gain_rest at the slow corners and the code-7
offset shift, the last two recorded as out of reach after three attempts each), and SIGNOFF PASS for
`signoff/olobiquad_ota.toml`. The OTA is simulated from its extracted layout in every testbench.
The bias block, the clock generator, the switched-capacitor network and the transmission gates
are schematic with estimated wire loads, and the sequencer's RTL is co-simulated. THD comes from
the real-number model with the parameters characterised at each corner, so it is the model's
figure alone: the model holds only the OTA's gain against output swing, and no transistor THD run
was made. The worst value over the printed cases is given, and a blank cell is a corner that the row
does not run. The power-down figures and the 1 uA budget hold at the four corners listed; at the
fast corner at 1.32 V and 85 C, which no testbench here runs, transistor runs outside the sign-off
read a power-down current over 1 uA.
`doc/datasheet.rst` has the full table, the curves, a noise estimate and the area.

| Row | Limit | tt_1p20V_27C | ss_1p08V_m20C | ss_1p08V_85C | ff_1p32V_m20C |
|---|---|---|---|---|---|
| settling, 0.1% after the SAR connects (ns) | 200 max (150 stretch) | 70.4 | 83.7 | 97.0 | 44.7 |
| gain at 20 kHz relative to DC (dB) | -3.0 +- 0.4 | -3.046 | -3.054 | -3.058 | -3.041 |
| DC gain (dB) | +- 0.1 | -0.013 | -0.019 | -0.015 | -0.008 |
| function, 10 kHz gain error (dB) | +- 0.2, typical only | -0.028 |  |  |  |
| OTA offset sigma, 50 samples (mV) | 2 max (1 stretch), typical only | 1.91 |  |  |  |
| output common mode under mismatch, mean and three sigma (mV) | +- 10 | 7.4 | 7.6 | 7.8 | 7.2 |
| output common mode of the clocked circuit, no mismatch (mV) | +- 10 | -0.50 | 0.27 | -0.20 | -1.55 |
| differential phase margin, four cases (deg) | 55 min | 62.6 | 68.7 | 65.5 | 58.8 |
| common-mode phase margin, four cases (deg) | 55 min | 88.2 | 87.8 | 88.2 | 88.3 |
| follower loop phase margin, both sides (deg) | 45 min | 58.5 | 58.7 | 58.1 | 59.1 |
| vbcm replica loop phase margin (deg) | 45 min | 55.3 | 57.2 | 57.1 | 53.9 |
| output common mode within 10 mV, either rail (us) | 20 max | 4.89 | 4.17 | 5.11 | 4.85 |
| the same with the supplies ramped over 10 us (us) | 20 max | 8.69 | 9.54 | 8.52 | 10.58 |
| virtual grounds from vcmi after hold, either rail (mV) | 10 max | 3.1 | 2.6 | 3.1 | 4.0 |
| supply current of vdd (uA) | 300 max (150 budget), typical only | 90.0 |  |  |  |
| static current of one OTA (uA) | 50 max, typical only | 27.4 |  |  |  |
| peak current at the load against static current | 1.5 min (2 at typical) | 2.63 | 2.66 | 2.08 | 2.89 |
| least Vds - Vdsat of the output stacks (mV) | 50 min | 60.9 | -2.2 | -81.0 | 70.7 |
| OTA gain at rest (dB) | 60 min | 60.8 | 61.7 | 58.0 | 63.7 |
| OTA gain at +-0.4 V differential output (dB) | 50 min | 60.6 | 60.4 | 52.5 | 63.4 |
| THD, 0.8 Vpp differential at 2 kHz, model (dB) | -60 max | -110.3 | -97.8 | -80.0 | -112.4 |
| model minus transistors at 20 kHz (dB) | +- 0.2 | 0.009 | 0.010 | 0.006 | 0.000 |
| sar drive margin to p2 (ns) | 1 min | 4.16 | 6.06 | 6.91 | 2.70 |
| non-overlap of p1 and p2, both edges (ns) | 2 to 10 | 4.09 to 4.15 | 5.95 to 6.03 | 6.80 to 6.89 | 2.67 to 2.71 |
| p1d, p2d after p1, p2 (ns) | 1 min | 3.00 | 4.38 | 5.09 | 1.93 |
| supply current in power-down, analog part (uA) | 1 max with the sequencer | 0.104 | 0.036 | 0.217 | 0.093 |
| sequencer alone in power-down (uA) | 0.79 max | 0.119 | 0.074 | 0.090 | 0.207 |
| output common mode within 10 mV after pd falls (us) | 20 max | 4.75 | 3.69 | 5.07 | 4.56 |
| virtual grounds from vcmi at the end of hold after wake-up (mV) | 10 max | 0.01 | 0.45 | 0.30 | 0.46 |
| output offset shift, code 7 less code 0, unmatched bound (mV) | 1 max | 11.0 | 2.8 | 45.9 | 45.6 |
| model gain at f_c, worst of the eight codes (dB) | -3.0 +- 0.4 | -3.047 | -3.045 | -3.057 | -3.041 |
| gain at 2.5 kHz at code 3, whole circuit (dB) | -3.0 +- 0.4 |  |  | -3.055 |  |
| DC gain at code 3, whole circuit (dB) | +- 0.1 |  |  | -0.015 |  |

The sequencer's testbench around the model found no failure and its reset test no unknown
output, with fclk's shortest phase one clk period at codes 1 to 7 and half a clk period at code
0, where fclk is clk itself. Routed by OpenROAD with its clock gate, the sequencer has 147.3 ns of
setup slack and 0.136 ns of hold slack at the slow and fast corners with a 5% derate, and no
route violation. The drawn OTA passes DRC and LVS, holds its differential phase margin on its own
configuration, and covers 21,615 um2. The offset sigma is an estimate from 50 samples with about
10% standard error. Against a class-A folded cascode that settles the filter in the same time at
ss_1p08V_85C, the OTA draws 37.2% of the static current (`make compare`, in
`doc/design_notes.rst`). The six planted faults (an output short with swapped enables, a quad
well tied to vdd, the vbcm replica's CMFB sink drawn narrow, a hold count one short, the code
register loading while the filter runs, and vcmi pulled to vss in power-down) are each caught.
The output offset shift from code 0 to code 7 misses its 1 mV by far, because of gate current of
the OTA's input devices and leakage of the switches on the virtual grounds. The run needed
8,938.7 s of ngspice time, within its 9,900 s, and 38 min 53 s of wall time; with the slow-code
rows moved first, the run on commit 8f70a95 read the same figures in 8,763.4 s and 32 min 36 s,
still over the 30 minutes. That and the other open items are listed in `signoff/pending`.

## Use

`make sim` runs the whole circuit at the typical corner and prints its figures. `make test` builds
the sequencer and the OTA's layout, runs the Tcl unit tests, then `signoff run` on both
configurations in `signoff/`, then prints the open items of `signoff/pending` and the CPU time
of each simulation. `make layout` draws the OTA in Magic, `make layout-png` redraws its picture,
`make crossings` runs the shortest testbenches at the crossings of the ranges and `make r5-check`
the design review's cross-check of the loop testbenches' operating points. `make logic` runs
the sequencer's testbench around the real-number model and its reset test in Icarus, `make flow`
places and routes the sequencer with OpenROAD, and `make seq-check` simulates the synthesised
sequencer on the kit's cells and compares it with the RTL edge by edge. `make datasheet-plots`
and `make datasheet-figures` make the datasheet's curves and estimates from the last sign-off run.
`make compare` sets the filter's settling at ss_1p08V_85C and the OTA's static current with the
project's OTA against the same with a class-A folded-cascode reference in its place. `make
symmetry` compares the extracted wiring capacitance of the OTA's two halves, and `make
dc-gain-sar` runs the response record held long enough for its DC gain to settle, with and
without the bench SAR.

The project needs `signoff`, the sign-off tool of this design flow, with ngspice 45 (with its
Icarus co-simulation library), Icarus Verilog, Yosys and Tcl 8.6 with tcllib, and the IHP SG13G2
PDK under `$PDK_ROOT`, Magic, Netgen, KLayout, and OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`. The datasheet's plots need gnuplot. The last line of `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip | one SPICE subcircuit a block, and the top |
| rtl | the reset sequencer |
| model | the real-number SystemVerilog model of the filter |
| flow | the sequencer's OpenROAD flow settings and constraints |
| layout | the Magic script that draws the OTA, and its picture script |
| design | design-time configurations for the crossings, the device probes and the class-A reference, its OTA and its idle-current testbench, outside sign-off |
| benches | ngspice testbenches, one for each row of the limits |
| meas | Tcl measurements that the testbenches run on their waveforms |
| tests | tcltest suites and their cases |
| signoff | the sign-off configuration, the limits and the pending list |
| doc | datasheet, design review and design notes |
