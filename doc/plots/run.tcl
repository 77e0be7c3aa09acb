#!/usr/bin/env tclsh
# Datasheet curves: runs the benches through signoff, then plots what they wrote with gnuplot

set config signoff/ramflat.toml
set out build/plots
set doc doc/plots
set corners {tt ss_cold ff_hot}
file mkdir $out $doc

# one bench at one corner
# signoff sim exits 1 when a row is missed (the sheet-skew rows at tt always are), so the
# exit code is ignored here and each curve file is checked instead.
proc run {bench corner args} {
    global config out
    set folder $out/$bench.$corner
    catch {exec signoff sim $config $bench --corner $corner --samples 0 -j 2 {*}$args --out $folder >& $out/$bench.$corner.log}
    return $folder/spec/$bench
}

# a file that a run wrote, checked
proc data {folder run name} {
    set path $folder/$run/$name
    if {![file exists $path] || [file size $path] == 0} {
        error "$path is missing or empty"
    }
    return $path
}

proc plot {name script} {
    global doc
    set file [open "|gnuplot" w]
    puts $file "set terminal pngcairo size 640,400 font 'sans,10'"
    puts $file "set output '$doc/$name.png'"
    puts $file "set termoption noenhanced"
    puts $file "set grid"
    puts $file $script
    close $file
}

set commit [exec git rev-parse --short HEAD]
set colours {tt "#1f77b4" ss_cold "#2ca02c" ff_hot "#d62728"}

# VREF against temperature after trim, and the trim law
set temperature {}
set code {}
foreach corner $corners {
    set folder [run trim $corner]
    lappend temperature "'[data $folder $corner vref_by_temperature.dat]' using 1:(\$2*1000) with linespoints lw 2 lc rgb '[dict get $colours $corner]' title '$corner'"
    lappend code "'[data $folder $corner vref_by_code.dat]' using 1:(\$2*1000) with lines lw 2 lc rgb '[dict get $colours $corner]' title '$corner'"
}
plot vref_temperature "
set title 'VREF after trim against temperature (extracted, $commit)'
set xlabel 'temperature (C)'
set ylabel 'VREF (mV)'
set key bottom left
plot [join $temperature {, }]"
plot trim_law "
set title 'VREF against trim code at 27 C (extracted, $commit)'
set xlabel 'TRIM code'
set ylabel 'VREF (mV)'
set xrange \[0:63\]
set key top left
plot [join $code {, }]"

# PSRR against frequency
set psrr {}
foreach corner $corners {
    set folder [run psrr $corner]
    lappend psrr "'[data $folder $corner psrr_curve.dat]' using 1:2 with lines lw 2 lc rgb '[dict get $colours $corner]' title '$corner'"
}
plot psrr_frequency "
set title 'PSRR, VDD to VREF, code 32 (extracted, $commit)'
set xlabel 'frequency (Hz)'
set ylabel 'PSRR (dB)'
set logscale x
set format x '%g'
set key bottom left
plot [join $psrr {, }]"

# start-up from a 10 us VDD ramp at typical
set folder [run startup tt --at ramp=10u]
set curve [data $folder tt_ramp_10u startup_curve.dat]
plot startup "
set title 'Start-up from a 10 us VDD ramp, tt (extracted, $commit)'
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set key center right
plot '$curve' using (\$1*1e6):2 with lines lw 2 title 'VDD', \
     '$curve' using (\$3*1e6):4 with lines lw 2 title 'VREF', \
     '$curve' using (\$5*1e6):6 with lines lw 2 title 'PGOOD'"

puts "wrote [join [glob $doc/*.png] { }]"
