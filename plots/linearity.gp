set terminal pngcairo size 640,420 font "sans,9"
set output output

set title "pad error against the ideal level on the path model, tt"
set xlabel "channel input (V)"
set ylabel "pad error (mV)"
set grid
set key outside right top
plot for [k = 0:7] data index k using 1:2 with lines linewidth 2 title sprintf("ch%d", k)
