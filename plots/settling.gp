set terminal pngcairo size 640,420 font "sans,9"
set output output

set title "settle step at the pad, slow\\_vddh\\_low"
set xlabel "time (us)"
set ylabel "v(aout) (V)"
set grid
set key bottom right
plot transistor using ($1 * 1e6):2 with lines linewidth 2 title "transistors", \
     model using ($1 * 1e6):2 with lines linewidth 2 dashtype 2 title "path model"
