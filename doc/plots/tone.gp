# gnuplot -e "record='...tone.txt'; output='doc/tone_tt_wide.png'; label='...'" doc/plots/tone.gp
# label names the run and its source, as printed by tclsh doc/datasheet.tcl label or source.
set terminal pngcairo size 720,400 font ",10"
set output output
set title sprintf("Corner tone, tt, wide mode\n%s", label)
set xlabel "time (us)"
set ylabel "V"
set key below
set grid
plot record every ::1 using ($1*1e6):2 with lines lw 1.5 title "source (before 1 kohm)", \
     record every ::1 using ($1*1e6):3 with lines lw 1.5 title "VOUT"
