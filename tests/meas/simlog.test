package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas meas.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    meas::read_text case [file join $::cases $name]
}

test simlog-1.1 {clean sequencer bench} -body {
    meas::sim_count [case_text logic_tb_clean.txt] failures
} -result 0

test simlog-1.2 {bench on a hold one cycle short} -body {
    meas::sim_count [case_text logic_tb_short_hold.txt] failures
} -result 6

test simlog-1.3 {reset test, both counts} -body {
    set text [case_text reset_tb_clean.txt]
    list [meas::sim_count $text unknown_outputs] [meas::sim_count $text samples]
} -result {0 1224}

test simlog-1.4 {reset test on a counter without reset} -body {
    meas::sim_count [case_text reset_tb_unreset_count.txt] unknown_outputs
} -result 1190

test simlog-1.5 {a longer name with the same start is another count} -body {
    meas::sim_count "failures_seen = 3\nfailures = 2\n" failures
} -result 2

# failures
test simlog-2.1 {count never printed} -body {
    meas::sim_count [case_text logic_tb_clean.txt] unknown_outputs
} -returnCodes error -result {simulation log prints unknown_outputs 0 times, expected once}

test simlog-2.2 {fatal stop of the model} -body {
    meas::sim_count [case_text logic_tb_fatal.txt] failures
} -returnCodes error -result {simulation log line 1: FATAL: tests/cases/model_stub.sv:46: stop}

test simlog-2.3 {count printed twice} -body {
    meas::sim_count "failures = 0\nfailures = 0\n" failures
} -returnCodes error -result {simulation log prints failures 2 times, expected once}

test simlog-2.4 {garbled count} -body {
    meas::sim_count "failures = 0x\n" failures
} -returnCodes error -result {simulation log line 1: failures is not a count: "0x"}

test simlog-2.5 {negative count} -body {
    meas::sim_count "unknown_outputs = -1\n" unknown_outputs
} -returnCodes error -result {simulation log line 1: unknown_outputs is not a count: "-1"}

test simlog-2.6 {empty log} -body {
    meas::sim_count "" failures
} -returnCodes error -result {simulation log prints failures 0 times, expected once}

test simlog-2.7 {error line from a compile that went on} -body {
    meas::sim_count "ERROR: benches/logic_tb.sv:40: port vdd is not real\nfailures = 0\n" failures
} -returnCodes error -result {simulation log line 1: ERROR: benches/logic_tb.sv:40: port vdd is not real}

test simlog-2.8 {name that is not a word} -body {
    meas::sim_count "failures = 0\n" {fail.*}
} -returnCodes error -result {count name "fail.*" is not a plain word}

# real figures
test simlog-3.1 {shortest fclk phases} -body {
    set text "fclk_min_clk = 1.0000\nfclk0_min_clk = 0.5000\nfailures = 0\n"
    list [meas::sim_value $text fclk_min_clk] [meas::sim_value $text fclk0_min_clk]
} -result {1.0 0.5}

test simlog-3.2 {exponent and sign} -body {
    meas::sim_value "fclk_min_clk = -2.5e-1\n" fclk_min_clk
} -result -0.25

test simlog-3.3 {a longer name with the same start is another figure} -body {
    meas::sim_value "fclk_min_clk_all = 3\nfclk_min_clk = 1.5\n" fclk_min_clk
} -result 1.5

test simlog-4.1 {figure never printed, as when nothing was measured} -body {
    meas::sim_value "failures = 0\n" fclk_min_clk
} -returnCodes error -result {simulation log prints fclk_min_clk 0 times, expected once}

test simlog-4.2 {figure printed twice} -body {
    meas::sim_value "fclk_min_clk = 1.0\nfclk_min_clk = 1.0\n" fclk_min_clk
} -returnCodes error -result {simulation log prints fclk_min_clk 2 times, expected once}

test simlog-4.3 {not a number} -body {
    meas::sim_value "fclk_min_clk = nan\n" fclk_min_clk
} -returnCodes error -result {simulation log line 1: fclk_min_clk is not a number: "nan"}

test simlog-4.4 {empty value} -body {
    meas::sim_value "fclk_min_clk =\n" fclk_min_clk
} -returnCodes error -result {simulation log line 1: fclk_min_clk is not a number: ""}

test simlog-4.5 {fatal stop voids the figure} -body {
    meas::sim_value "fclk_min_clk = 1.0\nFATAL: benches/logic_tb.sv:40: stop\n" fclk_min_clk
} -returnCodes error -result {simulation log line 2: FATAL: benches/logic_tb.sv:40: stop}

test simlog-4.6 {name that is not a word} -body {
    meas::sim_value "fclk_min_clk = 1\n" {fclk.*}
} -returnCodes error -result {figure name "fclk.*" is not a plain word}

cleanupTests
