# ARGUMENTS FROM bin/plot-bench
# Each edge comes as one word list of the input's edge, the panel's first
# and last time, all in s, and the rate in V/us, since gnuplot passes no
# more than nine arguments.
data = ARG1
picture = ARG2
rising = ARG3
falling = ARG4
ten_rising = real(ARG5)
ten_falling = real(ARG6)
half = real(ARG7)

# PICTURE
# Enhanced text would set the underscores of a corner's name as subscripts.
set terminal pngcairo size 800,460 font ",12" noenhanced
set output picture
set multiplot layout 1,2 title sprintf("Slew of the unity-gain buffer\ndrawn by bin/plot-bench from %s", data)
set grid
set xlabel "time after the input's edge (ns)"
set ylabel "voltage (V)"
set key at graph 0.97, graph 0.75 right
set label 2 "50 %" at graph 0.02, first half offset 0, 0.6

# RISING EDGE
edge = real(word(rising, 1))
set title sprintf("rising edge, %.1f V/us from 10 to 50 %%", real(word(rising, 4)))
set xrange [1e9 * (real(word(rising, 2)) - edge) : 1e9 * (real(word(rising, 3)) - edge)]
set arrow 1 from graph 0, first ten_rising to graph 1, first ten_rising nohead dashtype 2
set arrow 2 from graph 0, first half to graph 1, first half nohead dashtype 2
set label 1 "10 %" at graph 0.02, first ten_rising offset 0, 0.6
plot data skip 1 using (1e9 * ($1 - edge)):2 with lines linewidth 2 title "v(inp)", \
     data skip 1 using (1e9 * ($1 - edge)):3 with lines linewidth 2 title "v(out)"

# FALLING EDGE
edge = real(word(falling, 1))
set title sprintf("falling edge, %.1f V/us from 10 to 50 %%", real(word(falling, 4)))
set xrange [1e9 * (real(word(falling, 2)) - edge) : 1e9 * (real(word(falling, 3)) - edge)]
set arrow 1 from graph 0, first ten_falling to graph 1, first ten_falling nohead dashtype 2
set label 1 "10 %" at graph 0.02, first ten_falling offset 0, -0.8
plot data skip 1 using (1e9 * ($1 - edge)):2 with lines linewidth 2 title "v(inp)", \
     data skip 1 using (1e9 * ($1 - edge)):3 with lines linewidth 2 title "v(out)"
unset multiplot
