# =============================================================================
# trim.gp  Trimmed offset over temperature, 30 samples
# Writes doc/plot_trim.png
# =============================================================================

load "doc/plots/style.gp"
load data."/view_trim.gp"
set output "doc/plot_trim.png"

limit        = 1.5
trims        = "tt ss_cold ff_hot"
file(corner) = data."/trim_".corner.".dat"

# The bench sets its own supply and temperature, so a corner here stands for
# its process (and resistor and capacitor corner) only.
process(corner) = corner eq "tt" ? "tt" : corner eq "ss_cold" ? "ss, res and cap high" : "ff, res and cap low"

set multiplot layout 1,3 margins 0.09,0.98,0.12,0.86 spacing 0.015,0 \
    title heading("Offset trimmed at 27 °C and 1.8 V, worst over 1.62 V to 1.98 V")
set xrange [-60:145]
set xtics ("-40" -40, "27" 27, "125" 125)
set yrange [0:2]
set ytics 0.25
set key top left samplen 2

do for [corner in trims] {
    if (corner eq "tt") {
        set ylabel "Residual offset (mV)"
        set format y "%g"
    } else {
        unset ylabel
        set format y ""
    }
    set xlabel (corner eq "ss_cold" ? "Temperature (°C)" : " ")
    set title process(corner) offset 0,-0.6
    plot file(corner) using 1:3 with linespoints lc rgb colour(corner) pt 7 ps 0.5 lw 0.7 \
             title "30 samples", \
         limit with lines lc rgb "#404040" dt 2 title "limit 1.5 mV"
}

unset multiplot
