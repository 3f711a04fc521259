#!/usr/bin/env tclsh
# usage: tclsh scripts/seq_netlist.tcl RTL OUTPUT.spice

package require json

proc fail {message} {
    puts stderr "seq_netlist: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/seq_netlist.tcl RTL OUTPUT.spice"
}
lassign $argv rtl output
set top olobiquad_seq
set top_ports {clk rst_n fsel0 fsel1 fsel2 pd fclk hold ready}
set script_name scripts/seq_netlist.tcl

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cell_dir $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cell_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set kit_spice $cell_dir/spice/sg13g2_stdcell.spice
foreach path [list $rtl $liberty $kit_spice] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# kit cell ports and device counts
set handle [open $kit_spice]
set kit_text [string map {"\n+" " "} [read $handle]]
close $handle
set kit_ports [dict create]
set kit_devices [dict create]
set current ""
foreach line [split $kit_text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    set keyword [string tolower [lindex $words 0]]
    if {$keyword eq ".subckt"} {
        set current [lindex $words 1]
        dict set kit_ports $current [lrange $words 2 end]
        dict set kit_devices $current 0
    } elseif {$keyword eq ".ends"} {
        set current ""
    } elseif {$current ne "" && [string match -nocase {[mx]*} $keyword]} {
        dict incr kit_devices $current
    }
}
if {[dict size $kit_ports] == 0} {
    fail "no subcircuits found in $kit_spice"
}

# synthesis
set build_dir [file dirname $output]
file mkdir $build_dir
set json_file $build_dir/$top.json
set yosys_script $build_dir/$top.ys
set yosys_log $build_dir/yosys.log
file delete -force $json_file

set handle [open $yosys_script w]
puts $handle "read_liberty -lib $liberty
read_slang $rtl
hierarchy -check -top $top
synth -flatten -top $top
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
rename -enumerate
check -assert
tee -o $build_dir/stat.txt stat -liberty $liberty
write_json $json_file"
close $handle

# abc writes its scratch files under TMPDIR
set env(TMPDIR) /tmp
if {[catch {exec yosys -q -l $yosys_log -s $yosys_script >@ stdout 2>@ stderr} message]} {
    fail "yosys failed ($message), see $yosys_log"
}

set handle [open $json_file]
set design [json::json2dict [read $handle]]
close $handle
if {![dict exists $design modules $top]} {
    fail "module $top missing from $json_file"
}
set module [dict get $design modules $top]

# net names, public names first
set net_name [dict create]
dict for {name info} [dict get $module netnames] {
    if {[dict get $info hide_name]} {
        continue
    }
    set bits [dict get $info bits]
    set width [llength $bits]
    set index 0
    foreach bit $bits {
        if {[string is integer -strict $bit] && ![dict exists $net_name $bit]} {
            dict set net_name $bit [expr {$width == 1 ? $name : "${name}_$index"}]
        }
        incr index
    }
}
proc net {bit} {
    global net_name
    if {![string is integer -strict $bit]} {
        fail "constant '$bit' left in the netlist"
    }
    if {![dict exists $net_name $bit]} {
        dict set net_name $bit n$bit
    }
    return [dict get $net_name $bit]
}

# top ports
set ports [dict get $module ports]
if {[lsort [dict keys $ports]] ne [lsort $top_ports]} {
    fail "ports of $top are [dict keys $ports], expected $top_ports"
}
set drivers [dict create]
set loads [dict create]
foreach port $top_ports {
    set info [dict get $ports $port]
    set bits [dict get $info bits]
    if {[llength $bits] != 1} {
        fail "port $port is [llength $bits] bits wide"
    }
    set bit [lindex $bits 0]
    if {[net $bit] ne $port} {
        fail "port $port shares net [net $bit]"
    }
    if {[dict get $info direction] eq "input"} {
        dict lappend drivers $bit "port $port"
    } else {
        dict lappend loads $bit "port $port"
    }
}

# instances in the kit's port order
set instances {}
set cell_count 0
set device_count 0
dict for {name cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $kit_ports $type]} {
        fail "cell $name is $type, which is not in $kit_spice"
    }
    set order [dict get $kit_ports $type]
    if {[lrange $order end-1 end] ne {VDD VSS}} {
        fail "$type ports in $kit_spice do not end VDD VSS: $order"
    }
    set connections [dict get $cell connections]
    set signal_ports [lrange $order 0 end-2]
    if {[lsort [dict keys $connections]] ne [lsort $signal_ports]} {
        fail "$name ($type) has ports [lsort [dict keys $connections]], kit has $signal_ports"
    }
    if {![dict exists $cell port_directions]} {
        fail "$name ($type) has no port directions"
    }
    set nodes {}
    foreach pin $signal_ports {
        set bits [dict get $connections $pin]
        if {[llength $bits] != 1} {
            fail "$name.$pin is [llength $bits] bits wide"
        }
        set bit [lindex $bits 0]
        lappend nodes [net $bit]
        if {[dict get $cell port_directions $pin] eq "output"} {
            dict lappend drivers $bit "$name.$pin"
        } else {
            dict lappend loads $bit "$name.$pin"
        }
    }
    lappend instances [list X[string trim $name _\$] $type [concat $nodes VDD VSS] $connections]
    incr cell_count
    incr device_count [dict get $kit_devices $type]
}

# connectivity
set nets [lsort -unique [concat [dict keys $drivers] [dict keys $loads]]]
foreach bit $nets {
    set driver_list [expr {[dict exists $drivers $bit] ? [dict get $drivers $bit] : {}}]
    set load_list [expr {[dict exists $loads $bit] ? [dict get $loads $bit] : {}}]
    if {[llength $driver_list] != 1} {
        fail "net [net $bit] has [llength $driver_list] drivers: $driver_list"
    }
    if {[llength $load_list] == 0 && ![string match "*.Q_N" $driver_list]} {
        fail "net [net $bit] driven by $driver_list has no load"
    }
}

# netlist
set wire_load 5f
set temporary $output.tmp
set handle [open $temporary w]
puts $handle "* generated by $script_name from $rtl, do not edit"
puts $handle "* $cell_count sg13g2 cells, $device_count transistors"
puts $handle ".subckt $top [join $top_ports] VDD VSS"
foreach instance $instances {
    lassign $instance name type nodes
    puts $handle "$name [join $nodes] $type"
}

# estimated wire loads until the sequencer is routed
foreach bit $nets {
    puts $handle "cw_[net $bit] [net $bit] VSS $wire_load"
}
puts $handle ".ends $top"
close $handle

# read back and compare every instance with the kit order
set handle [open $temporary]
set written [dict create]
foreach line [split [read $handle] "\n"] {
    if {[string match X* $line]} {
        set words [regexp -all -inline {\S+} $line]
        dict set written [lindex $words 0] $words
    }
}
close $handle
if {[dict size $written] != [llength $instances]} {
    fail "wrote [dict size $written] instances, expected [llength $instances]"
}
foreach instance $instances {
    lassign $instance name type nodes connections
    set words [dict get $written $name]
    set order [dict get $kit_ports $type]
    if {[lindex $words end] ne $type || [llength $words] != [llength $order] + 2} {
        fail "$name is written as '$words', kit ports are $order"
    }
    foreach pin $order node [lrange $words 1 end-1] {
        set expected [expr {$pin in {VDD VSS} ? $pin : [net [lindex [dict get $connections $pin] 0]]}]
        if {$node ne $expected} {
            fail "$name ($type) port $pin is on $node, expected $expected"
        }
    }
}
file rename -force $temporary $output
puts "seq_netlist: $output, $cell_count cells, $device_count transistors"
