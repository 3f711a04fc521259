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
xbias ibias vbn vbnc vbpc vbp vbcm vcmi vdd vss olobiquad_bias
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
set noaskquit

* voltage injection
alterparam vinj=1
alterparam iinj=0
reset
op
foreach k 1 2
  let vout_mv = (v(xside{$k}.outp)-v(xside{$k}.outn))*1000
  let vin = (v(xside{$k}.inp)+v(xside{$k}.inn))/2
  echo "out_dm_mv_side$k = $&vout_mv"
  echo "in_cm_side$k = $&vin"
  let vy = v(xside{$k}.y{$k})
  let vx = v(xside{$k}.xdut.x{$k})
  echo "y_side$k = $&vy"
  echo "x_side$k = $&vx"
end
ac dec 40 1k 100g
set plotv = $curplot
foreach k 1 2
  let vx_$k = v(xside{$k}.s{$k})
  let iv_$k = i(v.xside{$k}.vp{$k})
end

* current injection
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 100g

foreach k 1 2
  let vx1 = {$plotv}.vx_$k
  let iv1 = {$plotv}.iv_$k
  let vx2 = v(xside{$k}.s{$k})
  let iv2 = i(v.xside{$k}.vp{$k})
  let loopgain = -1/(1-1/(2*(iv1*vx2-vx1*iv2)+vx1+iv2))
  let gain_db = db(loopgain)
  let phase_deg = cph(loopgain)*180/pi
  let f = real(frequency)
  let n = length(f)
  let j = 1
  let ugf = -1
  let pm = -999
  while j < n
    if gain_db[j] < 0
      if gain_db[j-1] >= 0
        let a = gain_db[j-1]/(gain_db[j-1]-gain_db[j])
        let ugf = exp(ln(f[j-1])+a*(ln(f[j])-ln(f[j-1])))
        let pm = 180+phase_deg[j-1]+a*(phase_deg[j]-phase_deg[j-1])
        let j = n
      end
    end
    let j = j+1
  end
  let ugf_mhz = ugf/1e6
  let low_db = gain_db[0]
  echo "case side$k"
  echo "loop_gain_1k_db = $&low_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm"
end
rusage time
.endc

.end
}
set channel [open [file join $dir fvf.spice] w]
puts -nonewline $channel [string map [list @HEADER@ $env(SIGNOFF_HEADER)] $deck]
close $channel

# ngspice exits 0 after most failures, so the log decides
cd $dir
set status [catch {exec ngspice -b fvf.spice -o fvf.log 2>@1} output]
if {[catch {
    if {$status} {
        error "ngspice failed: $output"
    }
    set cases [meas::log_cases [meas::read_text log fvf.log] {side1 side2} {loop_gain_1k_db ugf_mhz pm_deg}]
} message]} {
    puts stderr "fvf: $message"
    exit 1
}
dict for {name figures} $cases {
    puts "case $name"
    dict for {figure value} $figures {
        meas::figure $figure $value
    }
}
