set terminal pngcairo size 640,420 font "sans,9"
set output output

# the step from channel 0 (0.1 V) to channel 1 (1.1 V) starts as csn rises near 45.85 us
set title "pad level through the 1 V step onto channel 1, slow\\_vddh\\_low"
set xlabel "time (us)"
set ylabel "v(aout) (V)"
set xrange [44:56]
set grid
set key bottom right
plot transistor using ($1 * 1e6):2 with lines linewidth 2 title "transistors", \
     model using ($1 * 1e6):2 with lines linewidth 2 dashtype 2 title "path model"
