# gnuplot -e "cold='.../ron.txt'; hot='.../ron.txt'; output='doc/switches.png'" doc/plots/switches.gp
set terminal pngcairo size 720,400 font ",10"
set output output
set title "Switch on-resistance, ss, 1.62 V, schematic (make switches, make plots)"
set xlabel "terminal voltage (V)"
set ylabel "on-resistance (kohm)"
set logscale y
set yrange [0.1:1000]
set grid
plot cold using 1:($2/1e3) with lines lw 1.5 title "bootsw, -40 C", \
     hot using 1:($2/1e3) with lines lw 1.5 title "bootsw, 85 C", \
     cold using 1:($3/1e3) with lines lw 1.5 dt 2 title "tgate, -40 C", \
     hot using 1:($3/1e3) with lines lw 1.5 dt 2 title "tgate, 85 C", \
     2 with lines lc rgb "black" dt 3 title "2 kohm"
