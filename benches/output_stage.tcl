set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas meas.tcl]

proc fail {message} {
    puts stderr "output_stage: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)

# output stacks found by their nets, so extracted fingers count one by one
# each side: output, pmos source node, nmos sink node
set sides {p {outp ap bp} n {outn an bn}}
if {[catch {
    set text [meas::read_text netlist $env(SIGNOFF_NETLIST)]
    set stack {}
    dict for {side nets} $sides {
        lassign $nets out a b
        set groups [list \
            source pmos [meas::diffusion_devices $text olobiquad_ota pmos vdd $a] \
            pcascode pmos [meas::diffusion_devices $text olobiquad_ota pmos $a $out] \
            ncascode nmos [meas::diffusion_devices $text olobiquad_ota nmos $out $b] \
            sink nmos [meas::diffusion_devices $text olobiquad_ota nmos $b vss]]
        foreach {group type devices} $groups {
            foreach device $devices {
                lappend stack [list $side $group $type [string tolower [dict get $device name]]]
            }
        }
        # both cascodes' drains onto a net of their own, so a 0 V source reads the stack's current
        set names [lmap device [concat [lindex $groups 5] [lindex $groups 8]] {dict get $device name}]
        set text [meas::move_diffusions $text olobiquad_ota $names $out ${out}_stack]
    }
} message]} {
    fail $message
}

set channel [open [file join $dir output_stage_cells.spice] w]
puts $channel $text
close $channel

meas::write_spiceinit $dir $env(PDK_ROOT)

# margins of every stack device at rest and at either end of the full-scale output
set probes {}
foreach target {-0.4 0 0.4} {
    lappend probes "alter vtarget dc = $target" "op" "echo \"case target_$target\""
    lappend probes "let vod = v(outp)-v(outn)" "echo \"vod = \$&vod\""
    lappend probes "let least = 1" "let worst = 0"
    set index 0
    foreach device $stack {
        lassign $device side group type name
        set probe "@n.xdut.$name.nsg13_lv_$type"
        lappend probes "let margin = abs($probe\[vds\])-abs($probe\[vdss\])" \
            "if margin lt least" "let least = margin" "let worst = $index" "end"
        incr index
    }
    lappend probes "let margin_mv = least*1000" "echo \"margin_mv = \$&margin_mv\"" \
        "echo \"worst_device = \$&worst\""
}

set slew_control {tran 0.2n 1.6u
meas tran idd avg i(vdd) from=50n to=95n
let static_ua = -idd*1e6
let ip = i(vstackp)*1e6
let in = i(vstackn)*1e6
meas tran p_high max ip from=590n to=1.6u
meas tran p_low min ip from=590n to=1.6u
meas tran n_high max in from=590n to=1.6u
meas tran n_low min in from=590n to=1.6u
meas tran start find v(outp) at=590n
meas tran middle find v(outp) at=1090n
echo "case slew"
echo "static_ua = $&static_ua"
echo "p_high_ua = $&p_high"
echo "p_low_ua = $&p_low"
echo "n_high_ua = $&n_high"
echo "n_low_ua = $&n_low"
echo "outp_start_v = $&start"
echo "outp_middle_v = $&middle"
}

set deck {olobiquad output_stage: static current, class-ab current at the load and stack margins of one ota
.include @HEADER@
.include output_stage_cells.spice

* bias block on its own supply, so vdd carries the ota alone
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vss vss 0 0
vcm vcm0 0 0.6
rcm vcm0 vcm 1k
iib vdd_bias ibias 10u
cib ibias 0 1p
xbias ibias vbn vbnc vbpc vbp vbcm vcmi vss vdd_bias vss olobiquad_bias

* phase 1 held, cmfb at the charge that the refresh leaves on the sense capacitors
vhi hi 0 {vdd}
vlo lo 0 0
xdut inp inn outp outn cmfb vcm vbn vbnc vbpc vbp vbcm hi lo lo hi vdd vss outp_stack outn_stack olobiquad_ota
vstackp outp_stack outp 0
vstackn outn_stack outn 0
ecm fcm 0 vol='(v(outp)+v(outn))/2-v(vcm)+v(vbcm)'
rcmfb fcm cmfb 10k

* inputs held at vcmi through 1 gohm, which stands open over the steps
* the target sets the differential output of the operating points
vtarget target 0 0
einp finp 0 vol='v(vcmi)-(v(outp)-v(outn)-v(target))/2'
einn finn 0 vol='v(vcmi)+(v(outp)-v(outn)-v(target))/2'
rinp finp inp 1g
rinn finn inn 1g

* unity-gain capacitive loop with the sar's 2 pf on each output
* the output steps from -0.4 v to +0.4 v and back, from a source of 100 ohm
vsp srcp_src 0 pwl(0 0.6 100n 0.6 101n 0.4 600n 0.4 601n 0.8 1.1u 0.8 1.101u 0.4)
vsn srcn_src 0 pwl(0 0.6 100n 0.6 101n 0.8 600n 0.8 601n 0.4 1.1u 0.4 1.101u 0.8)
rsp srcp_src srcp 100
rsn srcn_src srcn 100
csp srcp inp 1p
csn srcn inn 1p
cfp outp inn 1p
cfn outn inp 1p
clp outp 0 2p
cln outn 0 2p

@CONTROL@
.end
}
set controls [dict create \
    margins ".control\nset noaskquit\n[join $probes \n]\nrusage time\n.endc" \
    slew ".control\nset noaskquit\n${slew_control}rusage time\n.endc"]
foreach name {margins slew} {
    set channel [open [file join $dir output_stage_$name.spice] w]
    puts -nonewline $channel [string map [list @HEADER@ $env(SIGNOFF_HEADER) @CONTROL@ [dict get $controls $name]] $deck]
    close $channel
}

# ngspice exits 0 after most failures, so the log decides
cd $dir
set targets {target_-0.4 target_0 target_0.4}
if {[catch {
    foreach name {margins slew} {
        if {[catch {exec ngspice -b output_stage_$name.spice -o output_stage_$name.log 2>@1} output]} {
            error "ngspice failed on the $name deck: $output"
        }
    }
    set margins [meas::log_cases [meas::read_text log output_stage_margins.log] $targets {vod margin_mv worst_device}]
    set slew [dict get [meas::log_cases [meas::read_text log output_stage_slew.log] slew \
        {static_ua p_high_ua p_low_ua n_high_ua n_low_ua outp_start_v outp_middle_v}] slew]
} message]} {
    fail $message
}

# the steps must have reached both ends of the full scale
foreach {name expected} {outp_start_v 0.4 outp_middle_v 0.8} {
    if {abs([dict get $slew $name] - $expected) > 0.05} {
        fail "outp sat at [dict get $slew $name] V before a step, not $expected V"
    }
}
foreach target $targets {
    set expected [string range $target 7 end]
    set vod [dict get $margins $target vod]
    if {abs($vod - $expected) > 0.01} {
        fail "the operating point of $target has [format %.4f $vod] V differential output"
    }
}

# current into the load, each side and polarity, against the ota's static current
set peaks {}
foreach side {p n} {
    lappend peaks [dict get $slew ${side}_high_ua] [expr {-[dict get $slew ${side}_low_ua]}]
}
set static [dict get $slew static_ua]
if {$static <= 0} {
    fail "static current of $static uA"
}
set least [meas::worst $peaks min]
meas::figure static_ua $static
meas::figure peak_ua $least
meas::figure slew_ratio [expr {$least / $static}]

foreach target $targets {
    set worst [expr {int([dict get $margins $target worst_device])}]
    lassign [lindex $stack $worst] side group type name
    puts "case $target"
    puts "worst device: $name, $group of side $side"
    meas::figure stack_margin_mv [dict get $margins $target margin_mv]
}
