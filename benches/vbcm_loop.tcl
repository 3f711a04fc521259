set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas meas.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "vbcm_loop: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)

# the gate of the replica's follower (gate on cr, drain on vdd) onto its own net s, sized as
# in the schematic
set loops {{cr vdd s}}
if {[catch {
    set schematic [meas::read_text schematic [file join $root ip olobiquad_bias.spice]]
    set size [meas::device_size [meas::gate_devices $schematic olobiquad_bias cr vdd nmos]]
    set reference [dict create cr [list [dict get $size width] [dict get $size length]]]
    set split [meas::split_gates [meas::read_text netlist $env(SIGNOFF_NETLIST)] olobiquad_bias $loops $reference nmos]
} message]} {
    puts stderr "vbcm_loop: $message"
    exit 1
}
dict for {gate devices} [dict get $split devices] {
    puts stderr "vbcm_loop: follower on $gate is [join $devices ", "]"
}

set channel [open [file join $dir vbcm_cells.spice] w]
puts $channel [dict get $split text]
close $channel

meas::write_spiceinit $dir $env(PDK_ROOT)

set deck {olobiquad vbcm_loop: loop gain of the vbcm replica, tian probe between cr and its follower's gate
.include @HEADER@
.include vbcm_cells.spice

.param vinj=1 iinj=0

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.6
* an ideal source, so the bias input adds nothing to the loop
iib vdd ibias 10u
xbias ibias vbn vbnc vbpc vbp vbcm vcmi vss vdd vss cr s olobiquad_bias

* the filter's two otas in phase 1, where vbcm charges their cmfb capacitors through the p1
* switches, each held at its operating point by dc feedback that opens over the sweep: the
* inputs at vcmi shifted by half the output, and cmfb at the refreshed charge
.subckt ota_phase1 vbn vbnc vbpc vbp vbcm vcmi vcm vdd vss
xota inp inn outp outn cmfb vcm vbn vbnc vbpc vbp vbcm vdd vss vss vdd vdd vss olobiquad_ota
edm_p dm_p vss vol='v(vcmi)-(v(outp)-v(outn))/2'
edm_n dm_n vss vol='v(vcmi)+(v(outp)-v(outn))/2'
ecm fb_cm vss vol='(v(outp)+v(outn))/2-v(vcm)+v(vbcm)'
ldm_p dm_p inp 1g
ldm_n dm_n inn 1g
lcm fb_cm cmfb 1g
cdm_p inp vss 1u
cdm_n inn vss 1u
.ends ota_phase1
xota1 vbn vbnc vbpc vbp vbcm vcmi vcm vdd vss ota_phase1
xota2 vbn vbnc vbpc vbp vbcm vcmi vcm vdd vss ota_phase1

* probe
vp s cr dc 0 ac {vinj}
ip vss s dc 0 ac {iinj}

.control
@CONTROL@.endc

.end
}
set op_text {let vbcm = v(vbcm)
let vcr = v(cr)
let out_cm = (v(xota1.outp)+v(xota1.outn))/2
let out_dm_mv = (v(xota1.outp)-v(xota1.outn))*1000
echo "vbcm_v = $&vbcm"
echo "cr_v = $&vcr"
echo "ota_out_cm_v = $&out_cm"
echo "ota_out_dm_mv = $&out_dm_mv"
}
set control [meas::tian_control {{replica s vp}} $op_text]
set channel [open [file join $dir vbcm_loop.spice] w]
puts -nonewline $channel [string map [list @HEADER@ $env(SIGNOFF_HEADER) @CONTROL@ $control] $deck]
close $channel

# the deck runs in its folder, which holds the start-up file
cd $dir
if {[catch {meas::tian_run $dir vbcm_loop {replica}} message]} {
    puts stderr "vbcm_loop: $message"
    exit 1
}
