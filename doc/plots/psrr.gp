# =============================================================================
# psrr.gp  Supply rejection referred to the input
# Writes doc/plot_psrr.png
# =============================================================================

load "doc/plots/style.gp"
load data."/view_psrr.gp"
set output "doc/plot_psrr.png"

file(corner) = data."/psrr_".corner.".dat"

set title heading("Gain from vdd, out at 0.9 V")
set logscale x
set xrange [1:1e9]
set yrange [-80:40]
set ytics 20
set mxtics 10
set format x "10^{%T}"
set xlabel "Frequency (Hz)"
set ylabel "Gain from vdd (dB)"
set key top left
plot for [corner in corners] file(corner) using 1:2 with lines lc rgb colour(corner) title label(corner), \
     for [corner in corners] file(corner) using 1:3 with lines lc rgb colour(corner) dt 2, \
     NaN with lines lc rgb "#808080" title "referred to the input", \
     NaN with lines lc rgb "#808080" dt 2 title "at the hold capacitor"
