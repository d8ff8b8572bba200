# ---------------------------------------------------------------------------
# plot_noise.gp    phase noise by source from the model bench
# ---------------------------------------------------------------------------
# gnuplot -e "table='phase_noise.txt'; output='doc/plots/phase_noise.png'; run='model bench, tt'" benches/plot_noise.gp

set terminal pngcairo size 640,420 font "sans,9"
set output output
if (!exists("run")) run = ""
set title "Phase noise at 4.0 GHz, tt: estimate from simulated sensitivities and device noise".(run eq "" ? "" : "\n".run)
set logscale x
set format x "10^{%L}"
set xrange [1e4:1e8]
set yrange [-170:-60]
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set grid
set key bottom left

plot table using 1:2 with lines lw 2 title "total", \
     table using 1:3 with lines title "oscillator", \
     table using 1:4 with lines title "pump", \
     table using 1:5 with lines title "filter resistor", \
     table using 1:6 with lines title "reference", \
     table using 1:7 with lines dt 2 title "ring free-running"
