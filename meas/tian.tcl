namespace eval meas {}

# control text of a Tian loop-gain run: an operating point, then an ac sweep from 1 khz to
# 100 ghz with the voltage probes on and one with the current probes on, each case printed
# with its loop gain at 1 khz, crossover and phase margin
# a case is {name node source}: the probe node beside the loop and the voltage probe in series
# with it, both named as ngspice names them; the deck scales its voltage probes by the
# parameter vinj and its current probes into the probe nodes by iinj
# op_text runs after the operating point
proc meas::tian_control {cases {op_text ""}} {
    set sweep "dec 40 1k 100g"
    set text "set noaskquit\n\n* voltage injection\nalterparam vinj=1\nalterparam iinj=0\nreset\nop\n"
    append text $op_text
    append text "ac $sweep\nset plotv = \$curplot\n"
    foreach case $cases {
        lassign $case name node source
        append text "let vx_$name = v($node)\nlet iv_$name = i($source)\n"
    }
    append text "\n* current injection\nalterparam vinj=0\nalterparam iinj=1\nreset\nac $sweep\n"
    foreach case $cases {
        lassign $case name node source
        append text [string map [list @CASE@ $name @NODE@ $node @SOURCE@ $source] {
let vx1 = {$plotv}.vx_@CASE@
let iv1 = {$plotv}.iv_@CASE@
let vx2 = v(@NODE@)
let iv2 = i(@SOURCE@)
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
echo "case @CASE@"
echo "loop_gain_1k_db = $&low_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
}]
    }
    append text "rusage time\n"
    return $text
}

# runs the deck NAME.spice in dir and prints each case with its figures; ngspice exits 0
# after most failures, so the log decides
proc meas::tian_run {dir name cases} {
    if {[catch {exec ngspice -b [file join $dir $name.spice] -o [file join $dir $name.log] 2>@1} output]} {
        return -code error "ngspice failed: $output"
    }
    set found [log_cases [read_text log [file join $dir $name.log]] $cases {loop_gain_1k_db ugf_mhz pm_deg}]
    dict for {case figures} $found {
        puts "case $case"
        dict for {figure value} $figures {
            figure $figure $value
        }
    }
}
