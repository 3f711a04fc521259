olobiquad datasheet
===================

olobiquad is a fully differential switched-capacitor second-order Butterworth low-pass filter
for the neural biopotential channel of a wearable sensor chip. It is clocked at 2 MHz, has its
-3 dB corner at 20 kHz and unity DC gain, and drives the 2 pF sampling capacitor of a SAR ADC on
each side. It is built on IHP SG13G2 sg13_lv devices and runs from 1.2 V.

The loop is two parasitic-insensitive integrators with cap_cmim arrays and transmission-gate
switches. Both integrate in phase 2 from charges sampled in phase 1, and the SAR samples the
output in phase 1. Each integrator's OTA has a PMOS flipped-voltage-follower class-AB input pair
whose current is copied into cascoded output branches, with switched-capacitor common-mode
feedback. A reset sequencer holds both integrators cleared for 48 cycles of the filter's clock
after rst_n is released and raises ready 176 cycles later. A 3-bit code divides the clock by
2^fsel, which moves the corner down to 156.25 Hz, and a power-down input puts the filter to
sleep (see Modes).

.. code-block:: text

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.2 V for the OTAs, bias and clock generator
   * - vdd_dig
     - supply
     - 1.2 V for the sequencer
   * - vss
     - supply
     - ground
   * - clk
     - input
     - 2 MHz, 50% duty cycle, the rising edge starts phase 1
   * - rst_n
     - input
     - active low, asserted from power-up until the supplies and clock are up, asynchronous assert, synchronised release
   * - fsel0, fsel1, fsel2
     - input, vdd_dig
     - corner code, f_c = 20 kHz / 2^fsel at a 2 MHz clock. Read while rst_n is low or pd is
       high, and stable from two clock periods before either is released
   * - pd
     - input, vdd_dig
     - power-down, active high, held for at least two clock periods
   * - ibias
     - input
     - 10 uA into the block from a source of at least 1 Mohm and 1 pF
   * - vcm
     - input
     - 0.6 V signal and output common mode. The filter switches about 0.9 pF of capacitor
       bottom plates onto it in phase 2 and 0.6 pF (bottom plates and CMFB refresh capacitors)
       in phase 1, and it must be driven from a source of at most 100 ohm, the impedance that
       every testbench uses
   * - inp, inn
     - input
     - vcm +- 0.2 V (0.8 Vpp differential full scale)
   * - outp, outn
     - output
     - vcm +- 0.2 V, valid at the end of phase 1
   * - sar
     - output
     - SAR sampling-switch drive, high inside phase 1, low in power-down
   * - ready
     - output
     - high when the output is valid after reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd, vdd_dig
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 2
     -
     - MHz
   * - Load, each output
     -
     - 2
     -
     - pF behind the SAR's sampling switch

Results
-------

Every figure below is from the clean-clone ``.ci/run`` sign-off run of 2026-12-24 on commit
55fba01, which ended SIGNOFF OPEN, every failed row being on the pending list (stack_margin and
ota_gain_rest at the slow corners and the code-7 offset shift). The OTA is simulated from
its extracted layout in every transistor testbench. The bias block, the clock generator, the
switched-capacitor network and the transmission gates are schematic with estimated wire loads,
and the sequencer's RTL is co-simulated. Min and max are over the four corners tt_1p20V_27C,
ss_1p08V_m20C, ss_1p08V_85C and ff_1p32V_m20C, and typ is tt_1p20V_27C. The source column says
whether a figure comes from the model or from transistors with the extracted OTA.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Gain at 20 kHz relative to DC
     - -3.058
     - -3.046
     - -3.041
     - dB
     - -3.0 +- 0.4
     - extracted
   * - DC gain
     - -0.0187
     - -0.0127
     - -0.0081
     - dB
     - +- 0.1
     - extracted
   * - Gain error at 10 kHz, from power-up
     - 
     - -0.028
     - 
     - dB
     - +- 0.2, typical only
     - extracted
   * - Settling to 0.1% after the SAR connects
     - 44.7
     - 70.4
     - 97.0
     - ns
     - 200 max (150 stretch)
     - extracted
   * - OTA offset sigma, 50 samples
     - 
     - 1.91
     - 
     - mV
     - 2 max (1 stretch), typical only
     - extracted
   * - Output common mode under mismatch, mean and three sigma
     - 7.2
     - 7.4
     - 7.8
     - mV
     - +- 10
     - extracted
   * - Output common mode of the clocked circuit, no mismatch
     - -1.55
     - -0.50
     - 0.27
     - mV
     - +- 10
     - extracted
   * - Differential phase margin, four integrator and phase cases
     - 58.8
     - 62.6
     - 68.7
     - deg
     - 55 min
     - extracted
   * - Common-mode phase margin
     - 87.8
     - 88.2
     - 88.3
     - deg
     - 55 min
     - extracted
   * - Follower loop phase margin
     - 58.1
     - 58.5
     - 59.1
     - deg
     - 45 min
     - extracted
   * - Output common mode within 10 mV after power-up, either rail
     - 4.17
     - 4.89
     - 5.11
     - us
     - 20 max
     - extracted
   * - The same with the supplies ramped over 10 us
     - 8.52
     - 8.69
     - 10.58
     - us
     - 20 max
     - extracted
   * - Virtual grounds from vcmi after hold
     - 2.6
     - 3.1
     - 4.0
     - mV
     - 10 max
     - extracted
   * - Supply current of vdd
     - 
     - 90.0
     - 
     - uA
     - 300 max (150 budget), typical only
     - extracted
   * - Static current of one OTA
     - 
     - 27.4
     - 
     - uA
     - 50 max, typical only
     - extracted
   * - Peak output current a side in the slew test against the OTA's static current
     - 2.08
     - 2.63
     - 2.89
     - 
     - 1.5 min (2 at typical)
     - extracted
   * - Least Vds - Vdsat of the output stacks, at rest and at +-0.4 V
     - -81.0
     - 60.9
     - 70.7
     - mV
     - 50 min, unmet at 1.08 V
     - extracted
   * - OTA DC gain at rest
     - 58.0
     - 60.8
     - 63.7
     - dB
     - 60 min, unmet at ss_1p08V_85C
     - extracted
   * - OTA DC gain at +-0.4 V differential output
     - 52.5
     - 60.6
     - 63.4
     - dB
     - 50 min
     - extracted
   * - THD, 0.8 Vpp differential at 2 kHz
     - -112.4
     - -110.3
     - -80.0
     - dB
     - -60 max
     - model
   * - Model minus transistors, gain at 20 kHz
     - 0.000
     - 0.009
     - 0.010
     - dB
     - +- 0.2
     - model and extracted
   * - Non-overlap of p1 and p2
     - 2.67
     - 4.09
     - 6.89
     - ns
     - 2 to 10
     - schematic
   * - Sequencer hold slack, slow and fast Liberty, 5% derate
     - 
     - 0.155
     - 
     - ns
     - 0 min
     - routed sequencer

The offset sigma is an estimate from 50 samples with about 10% standard error. The schematic OTA
reads 1.76 mV at the same seeds, a second estimate, since the kit scales VT mismatch with each
device's total width. Both miss the 1 mV stretch goal. At 1.08 V and 85 C one output at 0.8 V
leaves too little headroom for the PMOS source and cascode together, so the stack margin and the
gain at rest miss their rows there. The THD figures are the model's, and the model holds only the
OTA's gain against output swing; no transistor THD run was made. The model's THD is worst at
ss_1p08V_85C, where the OTA's gain falls from 57.8 dB at rest to 52.3 dB at 0.4 V differential
output.

Modes
-----

The corner is set by dividing the clock. The sequencer divides clk by 2^fsel into fclk, which
clocks the clock generator in place of clk, so every phase, hold and the ready count stretch by
2^fsel and the response is the same in fclk cycles. The code is read while rst_n is low or pd is
high and takes effect at the next reset or wake-up, so a change while the filter runs never cuts
a phase short. The input is sampled at fclk, so content near multiples of fclk aliases into the
band, and the channel's anti-alias filter must be set for the lowest fclk that is used.

.. list-table::
   :header-rows: 1

   * - fsel
     - Corner f_c
     - fclk
     - Reset to ready
     - Model's gain at f_c
     - Output offset shift from code 0
   * - 0
     - 20 kHz
     - 2 MHz
     - 0.113 ms (226 clk edges)
     - -3.0474 dB
     - 0
   * - 1
     - 10 kHz
     - 1 MHz
     - 0.2245 ms (449 clk edges)
     - -3.0474 dB
     - 0.09 mV
   * - 2
     - 5 kHz
     - 500 kHz
     - 0.4475 ms (895 clk edges)
     - -3.0474 dB
     - 0.26 mV
   * - 3
     - 2.5 kHz
     - 250 kHz
     - 0.8935 ms (1787 clk edges)
     - -3.0474 dB
     - 0.61 mV
   * - 4
     - 1.25 kHz
     - 125 kHz
     - 1.786 ms (3571 clk edges)
     - -3.0474 dB
     - 1.30 mV
   * - 5
     - 625 Hz
     - 62.5 kHz
     - 3.57 ms (7139 clk edges)
     - -3.0474 dB
     - 2.69 mV
   * - 6
     - 312.5 Hz
     - 31.25 kHz
     - 7.138 ms (14275 clk edges)
     - -3.0474 dB
     - 5.46 mV
   * - 7
     - 156.25 Hz
     - 15.625 kHz
     - 14.27 ms (28547 clk edges)
     - -3.0474 dB
     - 11.01 mV

Ready rises on the (3 + 223 x 2^fsel)-th rising clk edge after rst_n rises or pd falls, at a 2 MHz
clock. The model's gain at f_c is that of the ``codes`` testbench at tt_1p20V_27C, the same at
every code, because leakage adds an offset and not a gain error. The offset shift is the bound
that ``codes`` reads at code 7, where the charge that each virtual ground loses in a phase is
taken as unmatched between the two sides, scaled to the other codes by (2^fsel - 1) / 127,
since the charge lost a cycle grows with the phase length. Gate tunnelling of the OTA's
thin-oxide input devices and the switches on the node put about 11 pA into each virtual ground
at typical, the switches most of it at the hot corner, so the bound misses its 1 mV budget from
code 4 on, and more at the hot and fast corners (below). The real shift is the
mismatch of that current between the sides, which was not simulated.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_1p20V_27C
     - ss_1p08V_m20C
     - ss_1p08V_85C
     - ff_1p32V_m20C
     - Limit
   * - Output offset shift, code 7 less code 0, unmatched bound (mV)
     - 11.01
     - 2.80
     - 45.88
     - 45.56
     - 1 max (unmet, pending)
   * - Leakage into a virtual ground, integrator 1 (pA)
     - 11.0
     - 2.7
     - 65.0
     - 45.9
     -
   * - Model's gain at f_c, worst of the eight codes (dB)
     - -3.047
     - -3.045
     - -3.057
     - -3.041
     - -3.0 +- 0.4
   * - Gain at f_c at code 3, whole circuit (dB)
     -
     -
     - -3.055
     -
     - -3.0 +- 0.4
   * - DC gain at code 3, whole circuit (dB)
     -
     -
     - -0.0154
     -
     - +- 0.1
   * - Supply current in power-down, vdd and vdd_dig, analog part (uA)
     - 0.104
     - 0.036
     - 0.217
     - 0.093
     - 1 max with the sequencer
   * - Sequencer alone in power-down, vdd_dig (uA)
     - 0.119
     - 0.074
     - 0.090
     - 0.207
     - 0.79 max
   * - Output common mode within 10 mV after pd falls (us)
     - 4.75
     - 3.69
     - 5.07
     - 4.56
     - 20 max
   * - Virtual grounds from vcmi at the end of hold after wake-up (mV)
     - 0.01
     - 0.45
     - 0.30
     - 0.46
     - 10 max

Every figure in this table is from the sign-off run named in the results. The power-down current is
read from a transient 2 us and 100 us after pd rises, with the clock running, the larger of the
two. These figures and the 1 uA budget hold at the four corners listed; at the fast corner at
1.32 V and 85 C, which no testbench here runs, transistor runs outside the sign-off read a
power-down current over 1 uA. The whole-circuit testbenches see the sequencer as its co-simulated
RTL, which draws only its buffers' current, so the sequencer's flip-flops are measured on their kit
cells alone by ``seq_pd``. In power-down the sequencer stops fclk high, so
phase 1 stays asserted and the integrators stay cleared, drops ready, and stops the clock of every
register but its pd synchroniser with the kit's clock gate. The clock generator holds sar low, and
the bias block pulls every bias line to its rail, the gate line of its input diode included, and
pulls vcmi to vdd, which turns every follower and input device off. The input diode is not cut from
ibias, so the outside 10 uA runs to ground in power-down, outside the vdd and vdd_dig current
(``signoff/pending``, bias_cut). When pd falls, the bias restarts from ibias, vcmi returns from vdd
through its replica's sink, and the sequencer runs hold and ready as after reset. The wake-up
testbench starts with vcmi and the virtual grounds at vdd and the outputs at vss, where a long
power-down leaves them.

.. image:: figures/codes.png

The real-number model's magnitude response at each code, fitted to its step response in the
``codes`` testbench at tt_1p20V_27C.

Curves
------

The curves below were drawn by ``make datasheet-plots`` from the sign-off run named above, at
tt_1p20V_27C.

.. image:: figures/offset_histogram.png

The input-referred offset of the extracted OTA over the 50 fixed-seed mismatch samples.

.. image:: figures/response.png

The magnitude response of the biquad fitted to the transistor step response, against the
response of the drawn capacitor ratios.

.. image:: figures/settling.png

The differential output after the SAR capacitors, held at the opposite full scale, connect in
phase 1, as its error to the value at the end of the phase.

.. image:: figures/thd_spectrum.png

The harmonics of the model's output for a 0.8 Vpp differential tone at 2 kHz, over four periods
after ready.

Noise
-----

The noise figures are an estimate, not a simulation of the clocked circuit, since ngspice has
no periodic noise analysis. The OTA's input-referred density comes from a ``.noise`` analysis of
the extracted OTA at rest (``benches/noise.spice``, 27.0 nV/rtHz differential at 1 MHz, 94 nV/rtHz
at 10 kHz from flicker noise). ``make datasheet-figures`` then adds, for every sampling
capacitor, kT/C on each side in each phase (4 kT/C a cycle differential), and for each OTA its
white density over the noise bandwidth (pi/2) beta GBW of its integrating phase. Each source is
carried to the output through the loop, cycle by cycle. OTA2's noise is also held once more in
the SAR phase. GBW is taken with the OTA's own load (24.8 MHz), which overstates the bandwidth, and
flicker noise is left out. At typical, with a unit capacitor of 47.9 fF:

.. list-table::
   :header-rows: 1

   * - Source
     - Output noise (uV rms, differential)
   * - Cin
     - 50.6
   * - Cfb
     - 50.6
   * - Cd
     - 58.4
   * - Ca
     - 81.3
   * - OTA1
     - 75.0
   * - OTA2 while integrating
     - 39.3
   * - OTA2 held in the SAR phase
     - 168.4
   * - Total
     - 225.1

This is a signal-to-noise ratio of about 62 dB for a full-scale 0.8 Vpp differential sine.

Area
----

The OTA with its CMFB, load capacitors and follower compensation covers 21,615 um2, the figure
that LVS reports for ``build/layout/olobiquad_ota.gds`` in the run named above, with 710 fF of
extracted wiring capacitance. The rest of the filter is not drawn. Its capacitor arrays hold 107
units a side of 5.6 um squares, 214 units or about 14,000 um2 with the spacing of the OTA's
drawing, so the whole filter with two OTAs, the bias block, the clock generator, the switches and
the sequencer's 100 um routed block is estimated at about 0.08 mm2: 43,200 um2 for the two OTAs,
about 14,000 um2 for the arrays, 10,000 um2 for the sequencer and about 10,000 um2 for the
rest.

Settling figures of merit
-------------------------

The figures of merit of the review of slew-rate enhancement techniques (section 2.3, equations
30 to 32) are given for OTA2 in the SAR phase at typical, with its equivalent load
C_LE = C3 + beta C1 (section 2.1, equation 1) counted outside the OTA only. C3 holds the 2 pF SAR
capacitor and Cfb, which samples the output in that phase. C1 is zero, since in the SAR phase
only CI2 and the OTA's own input capacitance touch its virtual ground. The OTA's own output and
input capacitance and its load units are left out. The slew rate is that of one output, from the
model testbench's slew current of one side. The static current is the OTA's own, the mean over the 50 offset
samples, at 1.2 V. The step V_id is taken as the 0.8 V differential full scale at which the SAR
capacitors are held, and t_S is the settling row's figure. Each is from ``make
datasheet-figures`` on the run named above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - C_LE
     - 2.14
     - pF
   * - OTA static current
     - 27.7
     - uA
   * - GBW with C_LE
     - 21.9
     - MHz
   * - Slew rate with C_LE, one output
     - 32.2
     - V/us
   * - t_S, 0.1%
     - 69.9
     - ns
   * - FOMS
     - 1.41
     - MHz pF/uW
   * - FOML
     - 2.08
     - V/us pF/uW
   * - FOM
     - 0.92
     - pF/(mW ns)
   * - FOM*
     - 0.89
     - 
