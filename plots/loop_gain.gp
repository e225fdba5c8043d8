set terminal pngcairo size 640,420 font "sans,9"
set output output

set multiplot layout 2,1 title "buffer loop gain at 0.1 V in, tt"
set logscale x
set format x "10^{%L}"
set grid
set key top right
set lmargin 10

set ylabel "loop gain (dB)"
set format x ""
plot light using 1:2 every ::1 with lines linewidth 2 title "10 pF", \
     heavy using 1:2 every ::1 with lines linewidth 2 title "100 pF", \
     0 with lines linetype 0 notitle

set ylabel "phase (deg)"
set xlabel "frequency (Hz)"
set format x "10^{%L}"
set yrange [-180:10]
set ytics 45
plot light using 1:3 every ::1 with lines linewidth 2 title "10 pF", \
     heavy using 1:3 every ::1 with lines linewidth 2 title "100 pF"
unset multiplot
