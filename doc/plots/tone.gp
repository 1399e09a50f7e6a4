# gnuplot -e "record='...tone.txt'; output='doc/tone_tt_wide.png'" doc/plots/tone.gp
set terminal pngcairo size 720,400 font ",10"
set output output
set title "Tone bench, tt, wide mode, schematic (make plots)"
set xlabel "time (us)"
set ylabel "V"
set key bottom right
set grid
plot record every ::1 using ($1*1e6):2 with lines lw 1.5 title "source (before 1 kohm)", \
     record every ::1 using ($1*1e6):3 with lines lw 1.5 title "VOUT"
