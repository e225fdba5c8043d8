set terminal pngcairo size 640,420 font "sans,9"
set output output

# The first settle step starts as csn rises near 45.85 us. Path A moves from channel 0
# (0.1 V) to channel 1 (1.1 V) and path B from channel 1 to channel 0.
set title "pad levels through the first 1 V settle step, slow\\_vddh\\_low"
set xlabel "time (us)"
set ylabel "pad level (V)"
set xrange [44:56]
set grid
set key center right
plot transistor using ($1 * 1e6):2 with lines linewidth 2 linecolor 1 title "AOUT, transistors", \
     model using ($1 * 1e6):2 with lines linewidth 2 linecolor 1 dashtype 2 title "AOUT, path model", \
     transistor using ($1 * 1e6):3 with lines linewidth 2 linecolor 2 title "AOUTB, transistors", \
     model using ($1 * 1e6):3 with lines linewidth 2 linecolor 2 dashtype 2 title "AOUTB, path model"
