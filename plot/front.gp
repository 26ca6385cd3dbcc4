# Called as gnuplot -e "data='FRONT.dat'; picture='FRONT.png'" plot/front.gp

# CHECK THE DATA
# gnuplot passes over a line that is not numbers without a word, so every
# line that is neither blank nor a comment must be counted by stats, and
# each kept point must be one line. A missing file stops stats itself.
written = int(system(sprintf("grep -c -v -e '^#' -e '^[[:space:]]*$' '%s'", data)))
counted = 0
do for [block = 0:2] {
    stats data index block using 1 name "current" nooutput
    stats data index block using 2 name "gain" nooutput
    if (current_records != gain_records || current_records < 1 || (block > 0 && current_records != 1)) {
        print sprintf("%s: block %d does not hold its points as two numbers a line", data, block)
        exit status 1
    }
    counted = counted + current_records
}
if (counted != written) {
    print sprintf("%s: %d lines are written but %d read as two numbers", data, written, counted)
    exit status 1
}

# PICTURE
set terminal pngcairo size 800,520 font ",11"
set output picture
set xlabel "worst-corner supply current (uA)"
set ylabel "worst-corner DC gain (dB)"
set grid
set key bottom right
plot data index 0 using 1:2 with linespoints pointtype 7 title "front of the candidates that meet every row", \
     data index 1 using 1:2 with points pointtype 6 pointsize 3 linewidth 2 title "kept point", \
     data index 2 using 1:2 with points pointtype 4 pointsize 3 linewidth 2 title "best by the other objective"
