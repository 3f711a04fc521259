set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas meas.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "fvf: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)

# shunt gates of the simulated netlist onto their own nets, sized as in the schematic
set loops {{y1 x1 s1} {y2 x2 s2}}
if {[catch {
    set schematic [meas::read_text schematic [file join $root ip olobiquad_ota.spice]]
    set reference [dict create]
    foreach loop $loops {
        lassign $loop gate drain
        set size [meas::device_size [meas::gate_devices $schematic olobiquad_ota $gate $drain]]
        dict set reference $gate [list [dict get $size width] [dict get $size length]]
    }
    set split [meas::split_gates [meas::read_text netlist $env(SIGNOFF_NETLIST)] olobiquad_ota $loops $reference]
} message]} {
    puts stderr "fvf: $message"
    exit 1
}
dict for {gate devices} [dict get $split devices] {
    puts stderr "fvf: shunt on $gate is [join $devices ", "]"
}

set channel [open [file join $dir fvf_cells.spice] w]
puts $channel [dict get $split text]
close $channel

meas::write_spiceinit $dir $env(PDK_ROOT)

set deck {olobiquad fvf: loop gain of each flipped voltage follower, tian probe between y and the shunt gate
.include @HEADER@
.include fvf_cells.spice

.param vinj=1 iinj=0

* the ota with its bias in phase 1, the probe of one side active
* the 1 gh inductors are dc paths that open over the sweep, and the inputs are held at ac ground
.subckt fvf_case vdd vss probe1=0 probe2=0
vcm vcm vss 0.6
* the 1 meg returns to a copy of the bias block's input diode fed with its own 10 ua, so it
* carries no current at the operating point. keep the copy the size of xmin in olobiquad_bias
iib vdd ibias 10u
rib ibias ibias_return 1meg
cib vdd ibias 1p
iret vdd ibias_return 10u
xmret ibias_return ibias_return vss vss sg13_lv_nmos w=4u l=10u ng=2 as=0 ad=0 ps=0 pd=0
xbias ibias vbn vbnc vbpc vbp vbcm vcmi vss vdd vss olobiquad_bias
xdut inp inn outp outn cmfb vcm vbn vbnc vbpc vbp vbcm vdd vss vss vdd vdd vss y1 s1 y2 s2 olobiquad_ota

* probes
vp1 s1 y1 dc 0 ac {probe1*vinj}
ip1 vss s1 dc 0 ac {probe1*iinj}
vp2 s2 y2 dc 0 ac {probe2*vinj}
ip2 vss s2 dc 0 ac {probe2*iinj}

* inputs at vcmi through a level-shifting feedback, cmfb at the refreshed charge
einp finp vss vol='v(vcmi)-(v(outp)-v(outn))/2'
einn finn vss vol='v(vcmi)+(v(outp)-v(outn))/2'
linp finp inp 1g
linn finn inn 1g
cinp inp vss 1u
cinn inn vss 1u
ecm fcm vss vol='(v(outp)+v(outn))/2-v(vcm)+v(vbcm)'
lcm fcm cmfb 1g
.ends fvf_case

vdd vdd 0 {vdd}
vss vss 0 0
xside1 vdd vss fvf_case probe1=1
xside2 vdd vss fvf_case probe2=1

.control
@CONTROL@.endc

.end
}
# operating point of each side, then the loop of its follower
set op_text {foreach k 1 2
  let vout_mv = (v(xside{$k}.outp)-v(xside{$k}.outn))*1000
  let vin = (v(xside{$k}.inp)+v(xside{$k}.inn))/2
  echo "out_dm_mv_side$k = $&vout_mv"
  echo "in_cm_side$k = $&vin"
  let vy = v(xside{$k}.y{$k})
  let vx = v(xside{$k}.xdut.x{$k})
  echo "y_side$k = $&vy"
  echo "x_side$k = $&vx"
end
}
set control [meas::tian_control {{side1 xside1.s1 v.xside1.vp1} {side2 xside2.s2 v.xside2.vp2}} $op_text]
set channel [open [file join $dir fvf.spice] w]
puts -nonewline $channel [string map [list @HEADER@ $env(SIGNOFF_HEADER) @CONTROL@ $control] $deck]
close $channel

# the deck runs in its folder, which holds the start-up file
cd $dir
if {[catch {meas::tian_run $dir fvf {side1 side2}} message]} {
    puts stderr "fvf: $message"
    exit 1
}
