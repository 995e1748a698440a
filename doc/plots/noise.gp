# =============================================================================
# noise.gp  Output noise density at tt and ss_hot
# Writes doc/plot_noise.png
# =============================================================================

load "doc/plots/style.gp"
load data."/view_noise.gp"
set output "doc/plot_noise.png"

holds              = "0.5 0.9 1.3"
file(corner, hold) = data."/noise_".corner."_vhold_".hold.".dat"
dash(hold)         = hold eq "0.5" ? 1 : hold eq "0.9" ? 2 : 4

set title heading("Output noise density at the hold capacitor, estimate from .noise")
set logscale xy
set xrange [1:1e9]
set yrange [0.1:1e5]
set mxtics 10
set format x "10^{%T}"
set format y "10^{%T}"
set xlabel "Frequency (Hz)"
set ylabel "Output noise (nV/√Hz)"
set key top right
plot for [corner in "tt ss_hot"] for [hold in holds] file(corner, hold) using 1:2 with lines \
         lc rgb colour(corner) dt dash(hold), \
     for [corner in "tt ss_hot"] NaN with lines lc rgb colour(corner) title label(corner), \
     for [hold in holds] NaN with lines lc rgb "#808080" dt dash(hold) title "out held at ".hold." V"
