# usage: tclsh benches/logic.tcl MODEL
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas meas.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {$argc != 1} {
    fail "usage: tclsh benches/logic.tcl MODEL"
}
set model [file normalize [lindex $argv 0]]
set rtl [file join $root rtl olobiquad_seq.sv]
set clock_gate [file join $root benches sg13g2_lgcp_1.sv]
foreach path [list $model $rtl $clock_gate] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir

# compiles and runs one testbench, and returns the count it prints under figure
proc simulate {bench sources figure} {
    global dir root
    set vvp [file join $dir $bench.vvp]
    set log [file join $dir $bench.log]
    file delete -force $vvp $log
    set bench_file [file join $root benches $bench.sv]
    if {[catch {exec iverilog -g2012 -o $vvp -s $bench $bench_file {*}$sources 2>@1} message]} {
        fail "iverilog stopped on $bench: $message"
    }

    # a model that never lets time advance would hang the run
    if {[catch {exec timeout 600 vvp -n $vvp >& $log} message]} {
        fail "vvp stopped on $bench ($message), see $log"
    }
    set text [meas::read_text "$bench log" $log]
    foreach line [split $text \n] {
        if {[string match "$bench: *" $line]} {
            puts stderr $line
        }
    }
    if {[catch {meas::sim_count $text $figure} count]} {
        fail "$count, see $log"
    }
    return $count
}

set failures [simulate logic_tb [list $model $rtl $clock_gate] failures]
set unknown_outputs [simulate reset_tb [list $rtl $clock_gate] unknown_outputs]

# shortest fclk phases, from enough phases at each kind of code
set text [meas::read_text "logic_tb log" [file join $dir logic_tb.log]]
if {[catch {
    foreach name {fclk_phases fclk0_phases} {
        set phases [meas::sim_count $text $name]
        if {$phases < 1000} {
            error "logic_tb measured $phases fclk phases for $name, expected at least 1000"
        }
    }
    set fclk_min [meas::sim_value $text fclk_min_clk]
    set fclk0_min [meas::sim_value $text fclk0_min_clk]
} message]} {
    fail $message
}

# the reset test must have looked at the outputs
set samples [meas::sim_count [meas::read_text "reset_tb log" [file join $dir reset_tb.log]] samples]
if {$samples < 1000} {
    fail "reset_tb sampled the outputs $samples times, expected at least 1000"
}

meas::figure failures $failures %d
meas::figure unknown_outputs $unknown_outputs %d
meas::figure fclk_min_clk $fclk_min %.4f
meas::figure fclk0_min_clk $fclk0_min %.4f
