# ---------------------------------------------------------------------------
# plot_lock.gp    lock transient of the loop bench
# ---------------------------------------------------------------------------
# gnuplot -e "trace='lock.txt'; output='doc/plots/lock.png'" benches/plot_lock.gp

set terminal pngcairo size 800,560 font "sans,10"
set output output
set multiplot layout 2,1
set grid
set key top right

set ylabel "FB lag (ps)"
set xlabel ""
plot trace using 1:2 with linespoints pt 7 ps 0.4 title "settling run", \
     trace using 1:3 with lines dt 2 title "behavioural model"

set ylabel "VCTRL (V)"
set xlabel "time after the first reference edge (ns)"
plot trace using 1:4 with linespoints pt 7 ps 0.4 title "VCTRL before each reference edge"
unset multiplot
