# usage: tclsh benches/seq_pd.tcl, from signoff
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas meas.tcl]

proc fail {message} {
    puts stderr "seq_pd: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set kit_cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set sequencer [file join $root build seq olobiquad_seq.spice]
set template [file join $root benches seq_pd.spice]
foreach path [list $kit_cells $sequencer $template] {
    if {![file readable $path]} {
        fail "cannot read $path (make seq writes the sequencer)"
    }
}

# The synthesised netlist is included here because a deck bench is always given the
# sequencer's co-simulated view, which draws no current for its flip-flops.
meas::write_spiceinit $dir $env(PDK_ROOT)
set channel [open [file join $dir seq_pd.spice] w]
puts -nonewline $channel [string map [list @HEADER@ $env(SIGNOFF_HEADER) @KIT_CELLS@ $kit_cells \
    @SEQUENCER@ $sequencer] [meas::read_text deck $template]]
close $channel

cd $dir
if {[catch {exec ngspice -b seq_pd.spice -o seq_pd.log 2>@1} output]} {
    fail "ngspice failed: $output"
}
set text [meas::read_text log seq_pd.log]

# a failed measure keeps no value of this run
if {[regexp -line {(?i)^\s*meas\s.*failed.*$} $text line]} {
    fail "seq_pd.log: [string trim $line]"
}
set names {seq_idd_pd_ua fclk_pd_min_v hold_pd_min_v ready_pd_max_v clock_rise2_us}
if {[catch {meas::log_values $text $names} values]} {
    fail "$values, see seq_pd.log"
}

# the reading counts only in power-down, with the clock running
set vdd $env(SIGNOFF_VDD)
set clock_us [dict get $values clock_rise2_us]
if {$clock_us < 0.5 || $clock_us > 1.0} {
    fail "the second clk rise of the reading is at $clock_us us, so the clock did not run"
}
if {[dict get $values fclk_pd_min_v] < 0.9 * $vdd || [dict get $values hold_pd_min_v] < 0.9 * $vdd
        || [dict get $values ready_pd_max_v] > 0.1 * $vdd} {
    fail "the sequencer is not in power-down during the reading: $values"
}
foreach name $names {
    meas::figure $name [dict get $values $name] %.6g
}
