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

```
                 ibias 10 uA              vcm 0.6 V
                     |                        |
                +---------+  vbn vbnc vbpc vbp vbcm vcmi
                |  bias   |-------------------------------------+
                +---------+                                     |
 clk --+--> clock generator --> p1 p1d p2 p2d, complements, rst, sar
       +--> sequencer -------> hold                    ready --> ready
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
| ibias | input | 10 uA into the block |
| vcm | input | 0.6 V signal and output common mode |
| inp, inn | input | vcm +- 0.2 V |
| outp, outn | output | vcm +- 0.2 V, valid at the end of phase 1 |
| sar | output | SAR sampling-switch drive, high inside phase 1 |
| ready | output | high when the output is valid after reset |

## Results

Every figure below is from the `.ci/run` sign-off run on a clean clone on 2026-12-24 on commit
98fe985 (SIGNOFF PASS for `signoff/olobiquad.toml` and for `signoff/olobiquad_ota.toml`). The
OTA is simulated from its extracted layout in every testbench. The bias block, the clock
generator, the switched-capacitor network and the transmission gates are schematic with
estimated wire loads, and the sequencer's RTL is co-simulated. THD comes from the real-number
model with the parameters characterised at each corner. The worst value over the printed cases
is given. `doc/datasheet.rst` has the full table, the curves, a noise estimate and the area.

| Row | Limit | tt_1p20V_27C | ss_1p08V_m20C | ss_1p08V_85C | ff_1p32V_m20C |
|---|---|---|---|---|---|
| settling, 0.1% after the SAR connects (ns) | 200 max (150 stretch) | 65.0 | 80.1 | 87.3 | 49.8 |
| gain at 20 kHz relative to DC (dB) | -3.0 +- 0.4 | -3.052 | -3.026 | -3.049 | -3.051 |
| DC gain (dB) | +- 0.1 | -0.012 | -0.007 | -0.010 | -0.013 |
| function, 10 kHz gain error (dB) | +- 0.2, typical only | -0.030 | | | |
| OTA offset sigma, 50 samples (mV) | 2 max (1 stretch), typical only | 0.96 | | | |
| output common mode under mismatch, mean and three sigma (mV) | +- 10, typical only | -8.5 | | | |
| differential phase margin, four cases (deg) | 55 min | 63.2 | 66.7 | 65.5 | 60.9 |
| common-mode phase margin, four cases (deg) | 55 min | 88.2 | 87.7 | 88.3 | 88.3 |
| follower loop phase margin, both sides (deg) | 45 min | 52.1 | 53.1 | 53.1 | 51.1 |
| output common mode within 10 mV, either rail (us) | 20 max | 4.00 | 0.51 | 5.07 | 3.59 |
| virtual grounds from vcmi after hold, either rail (mV) | 10 max | 2.9 | 1.9 | 5.5 | 1.6 |
| supply current of vdd (uA) | 300 max, typical only | 210.7 | | | |
| THD, 0.8 Vpp differential at 2 kHz, model (dB) | -60 max | -94.3 | -86.2 | -69.5 | -103.5 |
| model minus transistors at 20 kHz (dB) | +- 0.2 | 0.001 | -0.016 | -0.012 | 0.007 |
| sar drive margin to p2 (ns) | 1 min | 4.08 | 5.90 | 6.76 | 2.67 |
| non-overlap of p1 and p2 (ns) | 2 to 10 | 4.09 | 5.95 | 6.80 | 2.67 |
| p1d, p2d after p1, p2 (ns) | 1 min | 3.01 | 4.38 | 5.09 | 1.93 |

The sequencer's testbench around the model found no failure and its reset test no unknown
output. Routed by OpenROAD, the sequencer has 398.6 ns of setup slack and 0.155 ns of hold slack
at the slow and fast corners with a 5% derate, and no route violation. The drawn OTA passes DRC
and LVS, holds its differential phase margin on its own configuration, and covers 23,217 um2. The
offset sigma of the extracted OTA is lower than the schematic's 1.34 mV at the same seeds,
because every extracted finger draws its own mismatch, so the schematic's figure stands as the
design figure and the 1 mV stretch goal stays listed. The four planted faults (an output short
with swapped enables, a quad well tied to vdd, a cascode bias diode drawn too long and a hold
count one short) are each caught. The run needed 7,370 s of ngspice time against a budget of
8,000 s, and no simulation took more than 659 s. The open items are listed in `signoff/pending`.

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
| design | a design-time configuration for the crossings and device probes, outside sign-off |
| benches | ngspice testbenches, one for each row of the limits |
| meas | Tcl measurements that the testbenches run on their waveforms |
| tests | tcltest suites and their cases |
| signoff | the sign-off configuration, the limits and the pending list |
| doc | datasheet, design review and design notes |
