# ARGUMENTS FROM bin/plot-bench
data = ARG1
picture = ARG2
unity = real(ARG3)
phase_at_unity = real(ARG4)
gbw_mhz = real(ARG5)
pm_deg = real(ARG6)

# PICTURE
# Enhanced text would set the underscores of a corner's name as subscripts.
set terminal pngcairo size 800,720 font ",12" noenhanced
set output picture
set multiplot layout 2,1 title sprintf("Loop gain of the unity-gain buffer\ndrawn by bin/plot-bench from %s", data)
set lmargin 12
set rmargin 4
set logscale x
set format x "%.0s %cHz"
set grid
set key off

# MAGNITUDE
set ylabel "loop gain (dB)"
set ytics 20
set offsets 0, 0, 5, 5
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead dashtype 2
set arrow 2 from unity, graph 0 to unity, graph 1 nohead dashtype 2
set label 1 sprintf("unity gain at %.2f MHz", gbw_mhz) at unity, first 0 right offset -1, -1.2
set object 1 circle at unity, first 0 size screen 0.006 fillstyle solid
plot data skip 1 using 1:2 with lines linewidth 2

# PHASE
unset arrow
unset label
unset object
set offsets 0, 0, 0, 0
set xlabel "frequency"
set ylabel "loop gain phase (deg)"
set ytics 90
set yrange [* < -200 : 0 < *]
set arrow 1 from graph 0, first -180 to graph 1, first -180 nohead dashtype 2
set arrow 2 from unity, graph 0 to unity, graph 1 nohead dashtype 2
set arrow 3 from unity, first -180 to unity, first phase_at_unity heads linewidth 2
set label 1 sprintf("phase margin %.1f deg", pm_deg) at unity, first (phase_at_unity - 180) / 2 right offset -1, 0
plot data skip 1 using 1:3 with lines linewidth 2
unset multiplot
