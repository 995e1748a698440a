# =============================================================================
# transfer.gp  Trim transfer of the fitted model at three temperatures
# Writes doc/plot_transfer.png
# =============================================================================

load "doc/plots/style.gp"
set output "doc/plot_transfer.png"
if (!exists("records")) records = "build/records/transfer/spec/transfer"

file(corner) = records."/".corner."/transfer.txt"
temperatures = "tt_cold tt tt_hot"
shade(corner) = corner eq "tt_cold" ? 0x1f4e9c : corner eq "tt_hot" ? 0xb2182b : 0x000000
name(corner)  = corner eq "tt_cold" ? "-40 °C" : corner eq "tt_hot" ? "125 °C" : "27 °C"

set title "Offset against trim code, en high, tt 1.8 V, model fitted at each temperature, run ".run
set xlabel "Trim code (t5 ... t0)"
set ylabel "Input offset v(fb) - v(inp) (mV)"
set xrange [-1:64]
set xtics 8
set key top right
plot for [corner in temperatures] file(corner) every ::1 using 1:2 with linespoints \
         pt 7 ps 0.5 lc rgb shade(corner) title name(corner)
