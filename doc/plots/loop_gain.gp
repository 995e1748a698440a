# =============================================================================
# loop_gain.gp  Loop gain and phase at both held levels
# Writes doc/plot_loop_gain.png
# =============================================================================

height = 680
load "doc/plots/style.gp"
load data."/view_loop.gp"
set output "doc/plot_loop_gain.png"

holds              = "0.5 1.3"
file(corner, hold) = data."/loop_".corner."_vhold_".hold.".dat"
dash(hold)         = hold eq "0.5" ? 1 : 2

set multiplot layout 2,1 margins 0.11,0.97,0.09,0.91 spacing 0,0.04 \
    title heading("Loop gain, broken at the feedback divider, gate and 2 pF")
set logscale x
set xrange [1:1e9]
set mxtics 10
set format x ""

# magnitude
set ylabel "Loop gain (dB)"
set yrange [-120:100]
set ytics 20
set key bottom left
plot for [corner in corners] file(corner, "0.5") using 1:2 with lines lc rgb colour(corner) \
         title label(corner), \
     for [corner in corners] file(corner, "1.3") using 1:2 with lines lc rgb colour(corner) dt 2, \
     NaN with lines lc rgb "#808080" title "out held at 0.5 V", \
     NaN with lines lc rgb "#808080" dt 2 title "out held at 1.3 V", \
     0 with lines lc rgb "#404040" dt 3

# phase
set format x "10^{%T}"
set xlabel "Frequency (Hz)"
set ylabel "Phase (°)"
set yrange [-360:0]
set ytics 45
set key bottom left
plot for [corner in corners] for [hold in holds] file(corner, hold) using 1:3 with lines \
         lc rgb colour(corner) dt dash(hold), \
     -130 with lines lc rgb "#404040" dt 4 title "-130 ° (50 ° margin)", \
     -180 with lines lc rgb "#404040" dt 3 title "-180 °"

unset multiplot
