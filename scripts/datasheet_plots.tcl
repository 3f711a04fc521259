# writes the datasheet's curves as small PNG files with gnuplot, from one run folder of
# signoff sim at the typical corner (make datasheet-plots)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas meas.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl RUN_FOLDER FIGURE_FOLDER"
    exit 2
}
lassign $argv run figures
set spec [file join $run spec]
set corner tt_1p20V_27C
set work [file join $run plots]
file mkdir $work $figures
if {[catch {exec gnuplot --version} version]} {
    puts stderr "gnuplot is not installed: $version"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc plot {name script} {
    global work figures
    set path [file join $figures $name.png]
    set text "set terminal pngcairo size 560,360 font \",9\"\nset output \"$path\"\nset grid\n$script\n"
    write_file [file join $work $name.gp] $text
    exec gnuplot [file join $work $name.gp]
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    puts "wrote $path"
}

# offset of every mismatch sample
set offsets {}
foreach log [lsort [glob -nocomplain -directory [file join $spec offset] -- ${corner}_sample_*/run.log]] {
    set text [meas::read_text log $log]
    if {![regexp -line {^vos_mv = (\S+)$} $text -> value]} {
        error "$log prints no vos_mv"
    }
    lappend offsets [meas::number vos_mv $value]
}
if {[llength $offsets] < 2} {
    error "no offset samples under [file join $spec offset]"
}
set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
set sum 0.0
foreach x $offsets {set sum [expr {$sum + ($x - $mean) ** 2}]}
set sigma [expr {sqrt($sum / ([llength $offsets] - 1))}]
write_file [file join $work offset.txt] [join $offsets \n]\n
plot offset_histogram [string map [list @DATA@ [file join $work offset.txt] @N@ [llength $offsets] \
    @SIGMA@ [format %.2f $sigma]] {
set title "OTA input offset, @N@ samples, sigma @SIGMA@ mV (typical)"
set xlabel "offset (mV)"
set ylabel "samples"
set style fill solid 0.5
width = 0.5
bin(x) = width * floor(x / width) + width / 2
plot "@DATA@" using (bin($1)):(1) smooth frequency with boxes notitle
}]

# magnitude of the biquad fitted to the step response, against the drawn ratios
set table [meas::read_table [file join $spec response $corner response.txt] {vout vin p1 hold}]
dict with table {}
set release [lindex [meas::edges $time $hold [meas::logic_level] fall] 0]
set ends [meas::after_time [meas::phase_ends $time $p1] $release]
set u [meas::sample $time $vin $ends]
set y [meas::sample $time $vout $ends]
set fit [meas::biquad_fit $u $y 3 [expr {[llength $y] - 1}]]
set drawn [meas::loop_model [expr {3.0 / 41}] [expr {3.0 / 41}] [expr {3.0 / 53}] [expr {4.0 / 41}]]
set rows {}
for {set k 0} {$k <= 80} {incr k} {
    set f [expr {100.0 * 10 ** ($k / 20.0)}]
    if {$f >= 1e6} break
    lappend rows "$f [meas::biquad_gain_db $fit $f 2e6] [meas::biquad_gain_db $drawn $f 2e6]"
}
write_file [file join $work response.txt] [join $rows \n]\n
plot response [string map [list @DATA@ [file join $work response.txt]] {
set title "Magnitude relative to DC (typical, extracted OTA)"
set logscale x
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set yrange [-60:5]
set key bottom left
plot "@DATA@" using 1:2 with lines lw 2 title "fitted to the transistor step response", \
     "@DATA@" using 1:3 with lines dt 2 title "drawn capacitor ratios"
}]

# the model's response at every corner code, fitted to its step records of the codes testbench
set rows {}
for {set k 0} {$k <= 80} {incr k} {
    lappend rows [expr {10.0 * 10 ** ($k / 20.0)}]
}
for {set code 0} {$code < 8} {incr code} {
    set table [meas::read_table [file join $spec codes $corner model_code$code.txt] {vin vout hold fell}]
    set u {}
    set y {}
    foreach vin [dict get $table vin] vout [dict get $table vout] hold [dict get $table hold] fell [dict get $table fell] {
        if {$hold == 0 && $fell == 1} {
            lappend u $vin
            lappend y $vout
        }
    }
    set fit [meas::biquad_fit $u $y 3 [expr {[llength $y] - 1}]]
    set rate [expr {2e6 / (1 << $code)}]
    set index 0
    foreach row $rows {
        set f [lindex $row 0]
        set gain NaN
        if {$f < 0.4 * $rate} {
            set gain [meas::biquad_gain_db $fit $f $rate]
        }
        lset rows $index [linsert $row end $gain]
        incr index
    }
}
write_file [file join $work codes.txt] [join $rows \n]\n
set curves {}
for {set code 0} {$code < 8} {incr code} {
    lappend curves "\"[file join $work codes.txt]\" using 1:[expr {$code + 2}] with lines title \"code $code\""
}
plot codes "set title \"Model's magnitude relative to DC at each corner code (typical)\"
set logscale x
set xlabel \"frequency (Hz)\"
set ylabel \"gain (dB)\"
set yrange \[-40:5\]
set key bottom left
plot [join $curves {, }]"

# output after the sar connects
set table [meas::read_table [file join $spec settling $corner settling.txt]]
set time [meas::column $table time]
set vout [meas::column $table vout]
set sar [meas::column $table sar]
set p1 [meas::column $table p1]
set connect [lindex [meas::edges $time $sar [meas::logic_level] rise] 0]
set end [lindex [meas::after_time [meas::phase_ends $time $p1 1e-9] $connect] 0]
lassign [meas::sample $time $vout [list $end]] final
set rows {}
foreach t $time v $vout {
    if {$t >= $connect - 20e-9 && $t <= $end} {
        lappend rows "[expr {($t - $connect) * 1e9}] [expr {($v - $final) * 1e3}]"
    }
}
write_file [file join $work settling.txt] [join $rows \n]\n
set band [expr {abs($final) * 1e3 * 0.001}]
plot settling [string map [list @DATA@ [file join $work settling.txt] @BAND@ $band] {
set title "Differential output after the SAR connects, error to final (typical, extracted OTA)"
set xlabel "time after connection (ns)"
set ylabel "error (mV)"
set yrange [-5:5]
plot "@DATA@" using 1:2 with lines lw 2 notitle, @BAND@ with lines dt 2 title "0.1% band", -@BAND@ with lines dt 2 notitle
}]

# harmonics of the model's output at 2 khz, over the model testbench's record
set table [meas::read_table [file join $spec model $corner model_tone.txt] {vin vout hold ready}]
set record [meas::tone_record [dict get $table time] [dict get $table vout] 600e-6 4 2e3 2e6]
set thd [meas::thd $record 4 25]
set rows [list "2000 0"]
set h 2
foreach amplitude [dict get $thd harmonics] {
    lappend rows "[expr {$h * 2000}] [expr {20.0 * log10(max($amplitude, 1e-12) / [dict get $thd fundamental])}]"
    incr h
}
write_file [file join $work spectrum.txt] [join $rows \n]\n
plot thd_spectrum [string map [list @DATA@ [file join $work spectrum.txt] @THD@ [format %.1f [dict get $thd thd_db]]] {
set title "Model output harmonics, 0.8 Vpp differential at 2 kHz, THD @THD@ dB (typical)"
set xlabel "frequency (kHz)"
set ylabel "level (dBc)"
set yrange [-180:5]
set xrange [0:52]
plot "@DATA@" using ($1 / 1e3):(-180):(0):($2 + 180) with vectors nohead lw 3 notitle
}]
