set terminal pngcairo size 640,420 font "sans,9"
set output output

stats data using 1 nooutput
bins = 30
width = (STATS_max - STATS_min) / bins
bin(x) = width * (floor((x - STATS_min) / width) + 0.5) + STATS_min

set title heading
set xlabel quantity
set ylabel "samples"
set grid ytics
set style fill solid 0.6 border -1
set boxwidth width
set yrange [0:*]
plot data using (bin($1)):(1.0) smooth frequency with boxes notitle
