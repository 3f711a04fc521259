set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas meas.tcl]

proc fail {message} {
    puts stderr "codes: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set top [file join $root ip olobiquad.spice]
# xtrtol as in the sign-off configuration, because the block co-simulates the sequencer
meas::write_spiceinit $dir $env(PDK_ROOT) {{set xtrtol=7}}
cd $dir

# block record: the slow phases are 64 clk periods each, phase 1 a little longer
set half_fast 250e-9
set half_slow [expr {128 * $half_fast}]
set settle 3e-6
set guard 300e-9

# Model step records: hold is released 1.75 us plus 47 fclk periods after reset, and
# the step comes in p2 after the fifth sample, late enough that the row of that sample,
# written up to a clk half period after fclk falls, still holds the old input. 75 samples.
set t_rst 600e-9
set level 0.1
set samples 75

source [file join $root benches model_ota.tcl]

# one section, code 0 then one slow cycle at code 7
set text [meas::read_text testbench [file join $root benches codes_block.spice]]
set channel [open block.spice w]
puts -nonewline $channel [string map [list @HEADER@ $env(SIGNOFF_HEADER) @CELLS@ $env(SIGNOFF_NETLIST) \
    @ROOT@ $root] $text]
close $channel
ngspice block block rows

# Droop of each integrating capacitor (output less virtual ground) from its slope in
# the settled part of each slow phase, over a whole half period of fclk, and of the
# charge that the cmfb node holds on its sense capacitors (output common mode less cmfb).
set nodes {int1p {v(v1p) v(vg1p)} int1n {v(v1n) v(vg1n)} int2p {v(outp) v(vg2p)} int2n {v(outn) v(vg2n)}}
if {[catch {
    set table [meas::read_table block.txt {v(p1) v(p2) v(vcmi) v(vg1p) v(vg1n) v(v1p) v(v1n)
        v(vg2p) v(vg2n) v(outp) v(outn) v(cmfb1) v(cmfb2)}]
    set time [dict get $table time]
    set phases [meas::slow_phases $time [dict create p1 [dict get $table v(p1)] p2 [dict get $table v(p2)]] \
        [expr {$half_slow / 2.0}]]
    if {[lsort [lmap phase $phases {lindex $phase 0}]] ne {p1 p2}} {
        error "the record holds slow phases [lmap phase $phases {lindex $phase 0}], not one p1 and one p2"
    }
    foreach phase $phases {
        lassign $phase which start end
        if {$end - $start < 0.99 * $half_slow || $end - $start > 1.1 * $half_slow} {
            error "slow $which lasts [expr {$end - $start}] s, not about $half_slow s"
        }
    }

    set across {}
    dict for {name pair} $nodes {
        lassign $pair out vg
        dict set across $name [lmap a [dict get $table $out] b [dict get $table $vg] {expr {$a - $b}}]
    }
    foreach {name out} {cmfb1 {v(v1p) v(v1n)} cmfb2 {v(outp) v(outn)}} {
        lassign $out a b
        dict set across $name [lmap x [dict get $table $a] y [dict get $table $b] c [dict get $table v($name)] \
            {expr {($x + $y) / 2.0 - $c}}]
    }

    # common mode of each integrator's outputs against vcm where the first window starts,
    # to show that the code-0 state has settled
    set first [expr {[lindex $phases 0 1] + $settle}]
    foreach {name pair} {cm1 {v(v1p) v(v1n)} cm2 {v(outp) v(outn)}} {
        lassign $pair a b
        set common($name) [expr {([meas::sample $time [dict get $table $a] $first] \
            + [meas::sample $time [dict get $table $b] $first]) / 2.0 - 0.6}]
    }

    foreach name {cm1 cm2} {
        if {abs($common($name)) > 0.01} {
            error "$name is [format %.1f [expr {$common($name) * 1e3}]] mV from vcm where the droop windows start, so the code-0 state has not settled"
        }
    }

    # clk edges every 250 ns from 250.5 ns, the middle of each edge of the bench's source
    set slopes {}
    foreach phase $phases {
        lassign $phase which start end
        set times [meas::quiet_times [expr {$start + $settle}] [expr {$end - $guard}] 250.5e-9 $half_fast]
        dict for {name values} $across {
            dict set slopes $name $which [meas::drift $time $values $times]
        }
    }
} message]} {
    fail "block: $message"
}

# droop a phase and a cycle at each code, and the offset that the loop makes of it
if {[catch {
    set droop {}
    dict for {name rates} $slopes {
        foreach code {0 7} half [list $half_fast $half_slow] {
            set cycle 0.0
            foreach which {p1 p2} {
                set change [expr {[dict get $rates $which] * $half}]
                dict set droop $name $which $code $change
                set cycle [expr {$cycle + $change}]
            }
            dict set droop $name cycle $code $cycle
        }
    }
    set counts [meas::unit_counts $top]
    foreach code {0 7} {
        set bound($code) [meas::offset_bound $counts \
            [list [dict get $droop int1p cycle $code] [dict get $droop int1n cycle $code]] \
            [list [dict get $droop int2p cycle $code] [dict get $droop int2n cycle $code]]]
    }
    set shift [meas::offset_bound $counts \
        [lmap side {int1p int1n} {expr {[dict get $droop $side cycle 7] - [dict get $droop $side cycle 0]}}] \
        [lmap side {int2p int2n} {expr {[dict get $droop $side cycle 7] - [dict get $droop $side cycle 0]}}]]

    # the model's leakage: the worst side's current into each virtual ground, taken as
    # unmatched, from the droop a cycle at code 7 and the integrating capacitor
    set unit [expr {[dict get $settings unit_ff] * 1e-15}]
    foreach integrator {1 2} count [list [dict get $counts ci1] [dict get $counts ci2]] {
        set cases {}
        foreach side {p n} {
            lappend cases $side [expr {-[dict get $droop int$integrator$side cycle 7] * $count * $unit \
                / (2.0 * $half_slow)}]
        }
        set worst [meas::worst_keyed [concat {*}[lmap {side current} $cases {list $side [expr {abs($current)}]}]] max]
        set leak($integrator) [dict get $cases [lindex $worst 0]]
    }
} message]} {
    fail "droop: $message"
}

# the model at every code with this corner's ota and leakage
dict set settings leak1_pa [expr {$leak(1) * 1e12}]
dict set settings leak2_pa [expr {$leak(2) * 1e12}]
if {[catch {
    set channel [open model.params w]
    puts -nonewline $channel [meas::model_settings $settings $gain]
    close $channel
} message]} {
    fail $message
}
set sources [lmap name {model/olobiquad_model.sv rtl/olobiquad_seq.sv benches/sg13g2_lgcp_1.sv benches/model_tb.sv} {file join $root $name}]
if {[catch {exec iverilog -g2012 -o model.vvp {*}$sources >& icarus.log} message]} {
    fail "iverilog failed: [meas::read_text log icarus.log]"
}
set gains {}
set offsets {}
for {set code 0} {$code <= 7} {incr code} {
    set period [expr {2.0 * $half_fast * (1 << $code)}]
    set release [expr {1.75e-6 + 47 * $period}]
    set t_step [expr {$release + 4.875 * $period}]
    set t_end [expr {$release + ($samples + 0.5) * $period}]
    set name model_code$code
    if {[catch {exec vvp -n model.vvp +olobiquad_params=model.params +record=$name.txt +code=$code +mode=step \
            +t_rst_ns=[expr {$t_rst * 1e9}] +t_step_ns=[expr {$t_step * 1e9}] +t_end_ns=[expr {$t_end * 1e9}] \
            +level=$level >& $name.log} message]} {
        fail "$name: vvp failed: [meas::read_text log $name.log]"
    }
    if {[regexp -nocase -line {^.*(error|fatal|warning).*$} [meas::read_text log $name.log] line]} {
        fail "$name: $line"
    }
    if {[catch {
        set table [meas::read_table $name.txt {vin vout hold fell}]
        set u {}
        set y {}
        set first ""
        foreach t [dict get $table time] vin [dict get $table vin] vout [dict get $table vout] \
                hold [dict get $table hold] fell [dict get $table fell] {
            if {$hold == 0 && $fell == 1} {
                if {$first eq ""} {
                    set first $t
                }
                lappend u $vin
                lappend y $vout
            }
        }
        # rows are written at clk falling edges, up to half a clk period after fclk falls
        set late [expr {$first eq "" ? -1.0 : $first - ($release + $period / 2.0)}]
        if {$late < -1e-9 || $late > $half_fast + 1e-9} {
            error "the first sample after hold is at $first s, not at the end of p1 after $release s"
        }
        if {[llength $y] < $samples - 1} {
            error "[llength $y] samples after hold, $samples expected"
        }
        # the fit works in samples, so its gain at 20 kHz for 2 MHz is the gain at f_c
        set last [expr {[llength $y] - 1}]
        dict set gains $code [dict get [meas::response $u $y 3 $last 2e6] gain_20k_db]

        # the fit's constant term is the leakage's charge a cycle, so its DC output is the offset
        set fit [meas::biquad_fit $u $y 3 $last]
        dict set offsets $code [expr {[dict get $fit offset] / (1.0 + [dict get $fit a1] + [dict get $fit a2])}]
    } message]} {
        fail "$name: $message"
    }
}

dict for {name values} $droop {
    foreach which {p1 p2} {
        meas::figure droop_${name}_${which}_uv [expr {[dict get $values $which 7] * 1e6}]
    }
}
meas::figure cm1_err_mv [expr {$common(cm1) * 1e3}]
meas::figure cm2_err_mv [expr {$common(cm2) * 1e3}]
meas::figure offset_code0_mv [expr {$bound(0) * 1e3}]
meas::figure offset_code7_mv [expr {$bound(7) * 1e3}]
meas::figure offset_shift_mv [expr {$shift * 1e3}]
meas::figure leak1_pa [expr {$leak(1) * 1e12}]
meas::figure leak2_pa [expr {$leak(2) * 1e12}]
dict for {code gain} $gains {
    meas::figure model_gain_code${code}_db $gain
}
meas::figure model_offset_shift_mv [expr {([dict get $offsets 7] - [dict get $offsets 0]) * 1e3}]
set worst [meas::worst_keyed [concat {*}[lmap {code gain} $gains {list $code [expr {abs($gain + 3.0)}]}]] max]
meas::figure model_worst_code [lindex $worst 0] %d
meas::figure model_gain_fc_db [dict get $gains [lindex $worst 0]]
