set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas meas.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set top [file join $root ip olobiquad.spice]

# Timing shared by the transistor reference and the model. Hold falls at the
# clock edge near 25.25 us, so the step lands in p2 after the fifth sample and
# the record holds 40 samples from the release.
set t_rst 600e-9
set t_quiet 25e-6
set t_step 27.6e-6
set t_end 45.5e-6
set level 0.1
set fs 2e6

# tone for THD, measured over whole periods well after ready
set tone_hz 2e3
set amplitude 0.4
set tone_start 600e-6
set tone_periods 4
set tone_end 2.65e-3

# OTA test loads and the probe frequency on the gain's single-pole slope
set extra 1e-12
set probe 1e6
set feedback 1e-12

# ngspice start-up file, xtrtol as in the sign-off configuration because the
# reference co-simulates the sequencer
set channel [open [file join $dir .spiceinit] w]
puts $channel "set num_threads=1"
puts $channel "set ng_nomodcheck"
puts $channel "set xtrtol=7"
foreach name {psp103 psp103_nqs r3_cmc mosvar} {
    puts $channel "osdi [file join $osdi $name.osdi]"
}
close $channel

proc deck {name text} {
    global dir env
    set channel [open [file join $dir $name.spice] w]
    puts -nonewline $channel [string map [list @HEADER@ $env(SIGNOFF_HEADER) @CELLS@ $env(SIGNOFF_NETLIST) \
        @ROOT@ $::root] $text]
    close $channel
}

# ngspice exits 0 after most failures, so the log decides
proc ngspice {name cases figures} {
    global dir
    if {[catch {exec ngspice -b $name.spice -o $name.log 2>@1} output]} {
        fail "$name: ngspice failed: $output"
    }
    if {[catch {meas::log_cases [meas::read_text log [file join $dir $name.log]] $cases $figures} result]} {
        fail "$name: $result"
    }
    return $result
}

cd $dir

# unit counts and unit size of the drawn arrays, and the ota's own output load
if {[catch {
    set counts [meas::unit_counts $top]
    set size [meas::unit_size $top]
    set own_loads [meas::output_loads [meas::read_text netlist $env(SIGNOFF_NETLIST)] olobiquad_ota {outp outn} {vss vdd}]
} message]} {
    fail $message
}

# supplies, bias and one ota held in phase 1, the body of each case subcircuit
set ota_case {vcm vcm0 vss 0.6
rcm vcm0 vcm 1k
iib vdd ibias 10u
rib vdd ibias 1meg
cib vdd ibias 1p
xbias ibias vbn vbnc vbpc vbp vbcm vcmi vss vdd vss olobiquad_bias
xdut inp inn outp outn cmfb vcm vbn vbnc vbpc vbp vbcm vdd vss vss vdd vdd vss olobiquad_ota

* cmfb at the charge that the refresh leaves on the sense capacitors
ecm fcm vss vol='(v(outp)+v(outn))/2-v(vcm)+v(vbcm)'
rcmfb fcm cmfb 10k}

# feedback that holds the output at a target and the input common mode at vcmi,
# opened over an ac analysis by the 1 gh inductors
set hold_output {einp finp vss vol='v(vcmi)-(v(outp)-v(outn)-@TARGET@)/2'
einn finn vss vol='v(vcmi)+(v(outp)-v(outn)-@TARGET@)/2'
linp finp hp 1g
linn finn hn 1g
chp hp vss 1
chn hn vss 1
vacp inp hp dc 0 ac 0.5
vacn inn hn dc 0 ac -0.5}

# dc gain against differential output
set targets {}
for {set k -12} {$k <= 12} {incr k} {
    lappend targets [format %.2f [expr {0.05 * $k}]]
}
set sweep {}
set cases {}
foreach target $targets {
    set case p[llength $cases]
    append sweep [string map [list @TARGET@ $target @CASE@ $case @INDEX@ [llength $cases]] {
echo "case @CASE@"
let vod = {$points}.vods[@INDEX@]
let vin_mv = {$points}.vins_mv[@INDEX@]
echo "vod = $&vod"
echo "vin_mv = $&vin_mv"
alter vtarget dc = @TARGET@
ac lin 1 10 10
let gain_db = db(mag(v(xcase.outp)-v(xcase.outn))/mag(v(xcase.inp)-v(xcase.inn)))
echo "gain_db = $&gain_db"}]
    lappend cases $case
}
deck ota_gain "olobiquad model: ota dc gain against differential output, phase 1 held
.include @HEADER@
.include @CELLS@

.subckt gain_case vdd vss target
$ota_case
[string map {@TARGET@ v(target)} $hold_output]
.ends gain_case

vdd vdd 0 {vdd}
vss vss 0 0
vtarget target 0 0
xcase vdd vss target gain_case

.control
set noaskquit
dc vtarget [lindex $targets 0] [lindex $targets end] 0.05
set points = \$curplot
let vods = v(xcase.outp)-v(xcase.outn)
let vins_mv = (v(xcase.inp)-v(xcase.inn))*1000
$sweep
rusage time
.endc
.end
"
set gain_log [ngspice ota_gain $cases {vod vin_mv gain_db}]

# gain on the single-pole slope with and without an extra load, input and unit capacitance
set unit [format "w=%.6gu l=%.6gu" [expr {[dict get $size w] * 1e6}] [expr {[dict get $size l] * 1e6}]]
set own_cards {}
set own_meas {}
dict for {output caps} $own_loads {
    if {[llength $caps] == 0} {
        append own_meas "let own_${output}_ff = 0\n"
    } else {
        append own_cards "vown$output own$output 0 dc 0 ac 1\n"
        set index 0
        foreach cap $caps {
            append own_cards [format "xown%s_%d own%s 0 cap_cmim w=%.6gu l=%.6gu\n" $output $index $output \
                [expr {[lindex $cap 0] * 1e6}] [expr {[lindex $cap 1] * 1e6}]]
            incr index
        }
        append own_meas "let own_${output}_ff = mag(i(vown$output))/w*1e15\n"
    }
    append own_meas "echo \"own_${output}_ff = \$&own_${output}_ff\"\n"
}
deck ota_ac [string map [list @EXTRA@ $extra @PROBE@ $probe @UNIT@ $unit] "olobiquad model: ota gain at @PROBE@ hz with and without @EXTRA@ f of extra load
.include @HEADER@
.include @CELLS@

.subckt ac_case vdd vss cext=0
$ota_case
[string map {@TARGET@ 0} $hold_output]
cextp outp vss {cext}
cextn outn vss {cext}
.ends ac_case

vdd vdd 0 {vdd}
vss vss 0 0
xown vdd vss ac_case
xload vdd vss ac_case cext=@EXTRA@

* one unit of the capacitor arrays, and the ota's own load capacitors of each output
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim @UNIT@
$own_cards
.control
set noaskquit
op
ac lin 1 @PROBE@ @PROBE@
let w = 2*pi*@PROBE@
let gain_own = mag(v(xown.outp)-v(xown.outn))/mag(v(xown.inp)-v(xown.inn))
let gain_loaded = mag(v(xload.outp)-v(xload.outn))/mag(v(xload.inp)-v(xload.inn))
let cin_ota_ff = mag(i(v.xown.vacp))/(0.5*w)*1e15
let unit_ff = mag(i(vunit))/w*1e15
echo \"case ac\"
echo \"gain_own = \$&gain_own\"
echo \"gain_loaded = \$&gain_loaded\"
echo \"cin_ota_ff = \$&cin_ota_ff\"
echo \"unit_ff = \$&unit_ff\"
${own_meas}rusage time
.endc
.end
"]
set ac_log [dict get [ngspice ota_ac ac {gain_own gain_loaded cin_ota_ff unit_ff own_outp_ff own_outn_ff}] ac]

# full-scale output steps both ways in a unity-gain capacitive loop
deck ota_slew [string map [list @FEEDBACK@ $feedback] "olobiquad model: ota slew rate, 0.8 v differential output steps both ways
.include @HEADER@
.include @CELLS@

.subckt slew_case vdd vss srcp srcn
$ota_case

* unity-gain capacitive feedback, the inputs kept at vcmi by a slow level-shifting path
cfp outp inn @FEEDBACK@
cfn outn inp @FEEDBACK@
csp srcp inn @FEEDBACK@
csn srcn inp @FEEDBACK@
einp finp vss vol='v(vcmi)-(v(outp)-v(outn)-0.4)/2'
einn finn vss vol='v(vcmi)+(v(outp)-v(outn)-0.4)/2'
rdcp finp inp 1g
rdcn finn inn 1g
.ends slew_case

vdd vdd 0 {vdd}
vss vss 0 0
vsp srcp_s 0 pwl(0 0.4 20n 0.4 21n 0.8 320n 0.8 321n 0.4)
vsn srcn_s 0 pwl(0 0.8 20n 0.8 21n 0.4 320n 0.4 321n 0.8)
rsp srcp_s srcp 100
rsn srcn_s srcn 100
xcase vdd vss srcp srcn slew_case

.control
set noaskquit
tran 0.2n 620n 0 0.2n
let vod = v(xcase.outp)-v(xcase.outn)
let start = vod\[0\]
let slope = deriv(vod)
meas tran fastest_fall min slope from=20n to=320n
meas tran fastest_rise max slope from=320n to=620n
meas tran low avg vod from=280n to=315n
let fall_v_per_us = -fastest_fall*1e-6
let rise_v_per_us = fastest_rise*1e-6
echo \"case slew\"
echo \"start_v = \$&start\"
echo \"low_v = \$&low\"
echo \"fall_v_per_us = \$&fall_v_per_us\"
echo \"rise_v_per_us = \$&rise_v_per_us\"
rusage time
.endc
.end
"]
set slew_log [dict get [ngspice ota_slew slew {start_v low_v fall_v_per_us rise_v_per_us}] slew]
foreach {name expected} {start_v 0.4 low_v -0.4} {
    if {abs([dict get $slew_log $name] - $expected) > 0.02} {
        fail "ota_slew: the output sat at [dict get $slew_log $name] V, not $expected V"
    }
}

# model settings of this corner
if {[catch {
    set gain {}
    foreach case $cases {
        lappend gain [list [dict get $gain_log $case vod] [dict get $gain_log $case gain_db]]
    }
    set rest [dict get $gain_log p[lsearch -exact $targets 0.00]]
    set drive [meas::ota_drive $probe [dict get $ac_log gain_own] [dict get $ac_log gain_loaded] $extra]
    set cout [dict get $drive cout]
    set cin_ota [expr {[dict get $ac_log cin_ota_ff] * 1e-15}]

    # slew current a side from the slower edge and the test's load of a side
    set rise [dict get $slew_log rise_v_per_us]
    set fall [dict get $slew_log fall_v_per_us]
    set slew [meas::worst [list $rise $fall] min]
    set shunt [expr {$feedback + $cin_ota}]
    set load [expr {$cout + $feedback * $shunt / ($feedback + $shunt)}]
    set side [meas::side_current [expr {$rise * 1e6}] [expr {$fall * 1e6}] $load]

    set settings [dict merge $counts [dict create \
        phase_ns 240 \
        unit_ff [dict get $ac_log unit_ff] \
        gm_us [expr {[dict get $drive gm] * 1e6}] \
        cout_ff [expr {$cout * 1e15}] \
        cin_ota_ff [dict get $ac_log cin_ota_ff] \
        slew_ua [expr {$side * 1e6}] \
        offset_mv [dict get $rest vin_mv]]]
    set channel [open model.params w]
    puts -nonewline $channel [meas::model_settings $settings $gain]
    close $channel
} message]} {
    fail $message
}

# transistor reference: whole circuit, step in p2 after the fifth sample from the release of hold
deck response [string map [list @T_RST@ $t_rst @T_QUIET@ $t_quiet @T_STEP@ $t_step @T_END@ $t_end \
        @LOW@ [expr {0.6 - $level / 2.0}] @HIGH@ [expr {0.6 + $level / 2.0}]] {olobiquad model: transistor step response after hold, sampled at the end of p1
.include @HEADER@
.include @CELLS@
.include @ROOT@/ip/olobiquad.spice
.include @ROOT@/benches/sar_load.spice
.param t_ramp=200n t_rst=@T_RST@ t_step=@T_STEP@
.include @ROOT@/benches/harness.spice

vinp inp_src 0 pwl(0 @LOW@ {t_step} @LOW@ {t_step + 1n} @HIGH@)
vinn inn_src 0 pwl(0 @HIGH@ {t_step} @HIGH@ {t_step + 1n} @LOW@)
vprep prep 0 0.6
vpren pren 0 0.6

.save v(outp) v(outn) v(inp) v(inn) v(xdut.p1) v(xdut.hold)
* 100 fc as in the response testbench; at 10 fc the ff fit moved by 0.1 db
.options chgtol=1e-13
.tran 5n @T_END@ uic
.control
* the run up to just before the release of hold only brings the filter to its reset state,
* for which 1 pc serves (design notes, cost of the model testbench). delete all drops the
* stop, or resume would stop at once
option chgtol=1e-12
stop when time > @T_QUIET@
run
delete all
option chgtol=1e-13
resume
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let p1 = v(xdut.p1)
let hold = v(xdut.hold)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata response.txt vout vin p1 hold
let rows = length(vout)
echo "case response"
echo "rows = $&rows"
rusage time
.endc
.end
}]
ngspice response response rows

if {[catch {
    set table [meas::read_table response.txt {vout vin p1 hold}]
    dict with table {}
    set release [lindex [meas::edges $time $hold [meas::logic_level] fall] 0]
    if {$release <= $t_quiet} {
        error "hold fell at $release s, inside the run at 1 pC that ends at $t_quiet s"
    }
    set ends [meas::after_time [meas::phase_ends $time $p1] $release]
    set circuit [dict create t $ends u [meas::sample $time $vin $ends] y [meas::sample $time $vout $ends]]
} message]} {
    fail "response: $message"
}

# the model with this corner's settings, same clock, reset and input
set sources [lmap name {model/olobiquad_model.sv rtl/olobiquad_seq.sv benches/sg13g2_lgcp_1.sv benches/model_tb.sv} {file join $root $name}]
if {[catch {exec iverilog -g2012 -o model.vvp {*}$sources >& icarus.log} message]} {
    fail "iverilog failed: [meas::read_text log icarus.log]"
}
proc icarus {name args} {
    if {[catch {exec vvp -n model.vvp +olobiquad_params=model.params +record=$name.txt {*}$args >& $name.log} message]} {
        fail "$name: vvp failed: [meas::read_text log $name.log]"
    }
    set text [meas::read_text log $name.log]
    if {[regexp -nocase -line {^.*(error|fatal|warning).*$} $text line]} {
        fail "$name: $line"
    }
}
icarus model_step +mode=step +t_rst_ns=[expr {$t_rst * 1e9}] +t_step_ns=[expr {$t_step * 1e9}] \
    +t_end_ns=[expr {$t_end * 1e9}] +level=$level
icarus model_tone +mode=tone +t_rst_ns=[expr {$t_rst * 1e9}] +t_end_ns=[expr {$tone_end * 1e9}] \
    +tone_hz=$tone_hz +amplitude=$amplitude

# both step responses fitted over the same samples
if {[catch {
    set table [meas::read_table model_step.txt {vin vout hold ready}]
    set model [dict create t {} u {} y {}]
    foreach t [dict get $table time] u [dict get $table vin] y [dict get $table vout] hold [dict get $table hold] {
        if {$hold == 0} {
            dict lappend model t $t
            dict lappend model u $u
            dict lappend model y $y
        }
    }
    set rows [expr {min([llength [dict get $model t]], [llength [dict get $circuit t]])}]
    if {abs([lindex [dict get $model t] 0] - [lindex [dict get $circuit t] 0]) > 20e-9} {
        error "the model's first sample after hold ([lindex [dict get $model t] 0] s) is not the circuit's ([lindex [dict get $circuit t] 0] s)"
    }
    foreach name {model circuit} {
        set record [set $name]
        set fit($name) [meas::response [lrange [dict get $record u] 0 $rows-1] [lrange [dict get $record y] 0 $rows-1] \
            3 [expr {$rows - 1}] $fs]
    }
} message]} {
    fail "step response: $message"
}

# THD of the model over whole tone periods after ready
if {[catch {
    set table [meas::read_table model_tone.txt {vin vout hold ready}]
    set index [lsearch -exact [dict get $table ready] 1]
    if {$index < 0 || [lindex [dict get $table time] $index] >= $tone_start} {
        error "ready did not rise before the THD record starts at $tone_start s"
    }
    set record [meas::tone_record [dict get $table time] [dict get $table vout] $tone_start $tone_periods $tone_hz $fs]
    set thd [meas::thd $record $tone_periods]
} message]} {
    fail "thd: $message"
}

meas::figure thd_db [dict get $thd thd_db]
meas::figure delta_20k_db [expr {[dict get $fit(model) gain_20k_db] - [dict get $fit(circuit) gain_20k_db]}]
meas::figure model_gain_20k_db [dict get $fit(model) gain_20k_db]
meas::figure circuit_gain_20k_db [dict get $fit(circuit) gain_20k_db]
meas::figure model_dc_gain_db [dict get $fit(model) dc_gain_db]
meas::figure circuit_dc_gain_db [dict get $fit(circuit) dc_gain_db]
meas::figure gbw_mhz [expr {[dict get $drive gbw] * 1e-6}]
meas::figure slew_v_per_us $slew
meas::figure slew_side_ua [expr {$side * 1e6}]
meas::figure own_load_ff [expr {([dict get $ac_log own_outp_ff] + [dict get $ac_log own_outn_ff]) / 2.0}]
meas::figure gain_rest_db [dict get $rest gain_db]
meas::figure offset_uv [expr {[dict get $rest vin_mv] * 1e3}]
