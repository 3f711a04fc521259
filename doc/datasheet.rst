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
feedback. A reset sequencer holds both integrators cleared for 48 clock cycles after rst_n is
released and raises ready 176 cycles later.

.. code-block:: text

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
   * - ibias
     - input
     - 10 uA into the block from a source of at least 1 Mohm and 1 pF
   * - vcm
     - input
     - 0.6 V signal and output common mode
   * - inp, inn
     - input
     - vcm +- 0.2 V (0.8 Vpp differential full scale)
   * - outp, outn
     - output
     - vcm +- 0.2 V, valid at the end of phase 1
   * - sar
     - output
     - SAR sampling-switch drive, high inside phase 1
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
98fe985 (SIGNOFF PASS for both configurations). The OTA is simulated from its extracted layout in
every transistor testbench. The bias block, the clock generator, the switched-capacitor network and the
transmission gates are schematic with estimated wire loads, and the sequencer's RTL is
co-simulated. Min and max are over the four corners tt_1p20V_27C, ss_1p08V_m20C, ss_1p08V_85C
and ff_1p32V_m20C, and typ is tt_1p20V_27C. The source column says whether a figure comes from
the model or from transistors with the extracted OTA.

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
     - -3.052
     - -3.052
     - -3.026
     - dB
     - -3.0 +- 0.4
     - extracted
   * - DC gain
     - -0.0125
     - -0.0121
     - -0.0069
     - dB
     - +- 0.1
     - extracted
   * - Gain error at 10 kHz, from power-up
     - 
     - -0.030
     - 
     - dB
     - +- 0.2, typical only
     - extracted
   * - Settling to 0.1% after the SAR connects
     - 49.8
     - 65.0
     - 87.3
     - ns
     - 200 max (150 stretch)
     - extracted
   * - OTA offset sigma, 50 samples
     - 
     - 0.96
     - 
     - mV
     - 2 max (1 stretch), typical only
     - extracted
   * - Output common mode under mismatch, mean and three sigma
     - -8.5
     - 
     - 3.5
     - mV
     - +- 10, typical only
     - extracted
   * - Differential phase margin, four integrator and phase cases
     - 60.9
     - 63.2
     - 76.4
     - deg
     - 55 min
     - extracted
   * - Common-mode phase margin
     - 87.7
     - 88.2
     - 90.4
     - deg
     - 55 min
     - extracted
   * - Follower loop phase margin
     - 51.1
     - 52.1
     - 60.5
     - deg
     - 45 min
     - extracted
   * - Output common mode within 10 mV after power-up, either rail
     - 0.47
     - 4.00
     - 5.07
     - us
     - 20 max
     - extracted
   * - Virtual grounds from vcmi after hold
     - 
     - 2.9
     - 5.5
     - mV
     - 10 max
     - extracted
   * - Supply current of vdd
     - 
     - 210.7
     - 
     - uA
     - 300 max, typical only
     - extracted
   * - THD, 0.8 Vpp differential at 2 kHz
     - -103.5
     - -94.3
     - -69.5
     - dB
     - -60 max
     - model
   * - Model minus transistors, gain at 20 kHz
     - -0.016
     - 0.001
     - 0.007
     - dB
     - +- 0.2
     - model and extracted
   * - Non-overlap of p1 and p2
     - 2.67
     - 4.09
     - 6.90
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

The offset sigma of the extracted OTA is lower than the schematic's 1.34 mV at the same seeds,
because every extracted finger draws its own mismatch and the kit's scaling for several fingers
was not checked, so the 1 mV stretch goal is not claimed. THD is worst at ss_1p08V_85C, where the
OTA's gain falls from 57.7 dB at rest to 45.5 dB at 0.4 V differential.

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
the extracted OTA at rest (``benches/noise.spice``, 20.5 nV/rtHz differential at 1 MHz, 82 nV/rtHz
at 10 kHz from flicker noise). ``make datasheet-figures`` then adds, for every sampling
capacitor, kT/C on each side in each phase (4 kT/C a cycle differential), and for each OTA its
white density over the noise bandwidth (pi/2) beta GBW of its integrating phase. Each source is
carried to the output through the loop, cycle by cycle. OTA2's noise is also held once more in
the SAR phase. GBW is taken with the OTA's own load (28.3 MHz), which overstates the bandwidth, and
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
     - 60.8
   * - OTA2 while integrating
     - 31.8
   * - OTA2 held in the SAR phase
     - 136.5
   * - Total
     - 196.2

This is a signal-to-noise ratio of about 63 dB for a full-scale 0.8 Vpp differential sine.

Area
----

The OTA with its CMFB, load capacitors and follower compensation covers 23,217 um2, the figure
that LVS reports for ``build/layout/olobiquad_ota.gds`` in the run named above, with 879 fF of
extracted wiring capacitance. The rest of the filter is not drawn. Its capacitor arrays hold 107
units a side of 5.6 um squares, 214 units or about 14,000 um2 with the spacing of the OTA's
drawing, so the whole filter with two OTAs, the bias block, the clock generator, the switches and
the sequencer's 100 um routed block is estimated at about 0.08 mm2: 46,400 um2 for the two OTAs,
about 14,000 um2 for the arrays, 10,000 um2 for the sequencer and about 10,000 um2 for the
rest.

Settling figures of merit
-------------------------

The figures of merit of the review of slew-rate enhancement techniques (section 2.3, equations
30 to 32) are given for OTA2 in the SAR phase at typical, with its equivalent load
C_LE = C3 + beta C1 (section 2.1, equation 1). C3 holds the 2 pF SAR capacitor, the OTA's own
output capacitance with its load units and Cfb. C1 is the OTA's input capacitance (0.50 pF per
side), with beta = 0.84 from CI2. The static current is the OTA's own, the mean over the 50 offset
samples, at 1.2 V. The step V_id is taken as the 0.8 V differential full scale at which the SAR
capacitors are held, and t_S is the settling row's figure. Each is from ``make
datasheet-figures`` on the run named above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - C_LE
     - 5.23
     - pF
   * - OTA static current
     - 79.1
     - uA
   * - GBW with C_LE
     - 14.5
     - MHz
   * - Slew rate with C_LE
     - 15.2
     - V/us
   * - t_S, 0.1%
     - 65.0
     - ns
   * - FOMS
     - 0.80
     - MHz pF/uW
   * - FOML
     - 0.84
     - V/us pF/uW
   * - FOM
     - 0.85
     - pF/(mW ns)
   * - FOM*
     - 0.81
     - 
