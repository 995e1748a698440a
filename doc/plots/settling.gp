# =============================================================================
# settling.gp  Rising output step on out and hold
# Writes doc/plot_settling.png
# =============================================================================

height = 680
load "doc/plots/style.gp"
load data."/view_settle.gp"
set output "doc/plot_settling.png"

file(corner) = data."/settle_".corner.".dat"

set multiplot layout 2,1 margins 0.11,0.97,0.09,0.91 spacing 0,0.04 \
    title heading("Output step 0.5 V to 1.3 V into the gate and 2 pF")
set xrange [-0.1:1.2]
set xtics 0.1
set format x ""
set arrow 1 from 1, graph 0 to 1, graph 1 nohead lc rgb "#404040" dt 3

# voltage
set ylabel "Voltage (V)"
set yrange [0.4:1.4]
set ytics 0.2
set key bottom right
plot for [corner in corners] file(corner) using 1:2 with lines lc rgb colour(corner) \
         title label(corner), \
     for [corner in corners] file(corner) using 1:3 with lines lc rgb colour(corner) dt 2, \
     NaN with lines lc rgb "#808080" title "out", \
     NaN with lines lc rgb "#808080" dt 2 title "hold (2 pF)"

# error from the final level
set format x "%g"
set xlabel "Time after the input edge (µs)"
set ylabel "Error (% of the step)"
set logscale y
set yrange [1e-3:100]
set ytics auto
set format y "10^{%T}"
set key top right
plot for [corner in corners] file(corner) using 1:4 with lines lc rgb colour(corner), \
     for [corner in corners] file(corner) using 1:5 with lines lc rgb colour(corner) dt 2, \
     0.1 with lines lc rgb "#404040" dt 3 title "0.1 % and 1 µs limits"

unset multiplot
