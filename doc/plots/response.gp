# gnuplot -e "wide='...'; narrow='...'; output='doc/response.png'" doc/plots/response.gp
# wide and narrow are the model's sweeps, freq_hz and gain_db, from tclsh model/sweep.tcl.
set terminal pngcairo size 720,400 font ",10"
set output output
set title "Response over frequency, both modes, model (make datasheet)"
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set logscale x
set format x "%.0s%cHz"
set yrange [-45:5]
set key bottom left
set grid
plot wide using 1:2 with lines lw 1.5 title "wide, fc 200 kHz", \
     narrow using 1:2 with lines lw 1.5 title "narrow, fc 50 kHz", \
     -3 with lines lc rgb "black" dt 3 title "-3 dB"
