# ---------------------------------------------------------------------------
# plot_lock.gp    lock transient of the loop bench
# ---------------------------------------------------------------------------
# gnuplot -e "trace='lock.txt'; output='doc/plots/lock.png'" benches/plot_lock.gp

set terminal pngcairo size 800,840 font "sans,10"
set output output
set multiplot layout 3,1
set grid
set key top right

# Settling run against the model
set ylabel "FB lag (ps)"
set xlabel "time after the first reference edge (ns)"
plot trace index 0 using 1:2 with linespoints pt 7 ps 0.4 title "settling run", \
     trace index 0 using 1:3 with lines dt 2 title "behavioural model"

set ylabel "VCTRL (V)"
plot trace index 0 using 1:4 with linespoints pt 7 ps 0.4 title "VCTRL before each reference edge"

# Phase step on transistors against the model
set ylabel "FB lag from lock point (ps)"
set xlabel "reference cycle after the step"
plot trace index 1 using 1:2 with linespoints pt 7 ps 0.5 title "ten cycles on transistors", \
     trace index 1 using 1:3 with linespoints pt 6 ps 0.5 dt 2 title "behavioural model"
unset multiplot
