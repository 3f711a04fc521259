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

cd $dir

source [file join $root benches model_ota.tcl]
if {[catch {
    set channel [open model.params w]
    puts -nonewline $channel [meas::model_settings $settings $gain]
    close $channel
} message]} {
    fail $message
}

# transistor reference: whole circuit, step in p2 after the fifth sample from the release of hold
deck response [string map [list @T_RST@ $t_rst @T_STEP@ $t_step @T_END@ $t_end \
        @LOW@ [expr {0.6 - $level / 2.0}] @HIGH@ [expr {0.6 + $level / 2.0}]] {olobiquad model: transistor step response after hold, sampled at the end of p1
.include @HEADER@
.include @CELLS@
.include @ROOT@/ip/olobiquad.spice
.include @ROOT@/benches/sar_load.spice
.param t_ramp=200n t_rst=@T_RST@ t_step=@T_STEP@
.param fsel0=0 fsel1=0 fsel2=0
.include @ROOT@/benches/harness.spice

vinp inp_src 0 pwl(0 @LOW@ {t_step} @LOW@ {t_step + 1n} @HIGH@)
vinn inn_src 0 pwl(0 @HIGH@ {t_step} @HIGH@ {t_step + 1n} @LOW@)
vprep prep 0 0.6
vpren pren 0 0.6

.save v(outp) v(outn) v(inp) v(inn) v(xdut.p1) v(xdut.hold)
* the whole record at 1 pc, as in the response testbench: against 100 fc after the release of
* hold the circuit's gain at 20 khz moved by 0.012 db at typical and 0.005 db at ff_1p32V_m20C
* (design notes, run time of the corner code and power-down)
.options chgtol=1e-12
.tran 5n @T_END@ uic
.control
run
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
