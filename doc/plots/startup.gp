# =============================================================================
# startup.gp  Reference start-up on both supply ramps
# Writes doc/plot_startup.png
# =============================================================================

height = 720
load "doc/plots/style.gp"
load data."/view_startup.gp"
set output "doc/plot_startup.png"

ramps              = "1e-05 0.001"
file(corner, ramp) = data."/startup_".corner."_tramp_".ramp.".dat"
ramp_name(ramp)    = ramp eq "1e-05" ? "10 µs" : "1 ms"

# One column per ramp. The top row spans the whole ramp, the bottom row the
# time after 1.62 V up to beyond the limit.
set multiplot layout 2,2 columnsfirst margins 0.1,0.97,0.08,0.91 spacing 0.02,0.1 \
    title heading("Reference current after the supply passes 1.62 V")
set xlabel "Time after 1.62 V (µs)"

do for [ramp in ramps] {
    first = ramp eq "1e-05"

    # fraction over the ramp
    unset logscale y
    if (first) { set xrange [-10:5]; set xtics -10,5,0 } else { set xrange [-1000:100]; set xtics 200 }
    set yrange [0:2.2]
    set ytics 0.2
    set format y (first ? "%g" : "")
    if (first) { set ylabel "Fraction of the final current" } else { unset ylabel }
    set title "supply ramp ".ramp_name(ramp) offset 0,-0.6
    set key top left
    if (first) {
        plot for [corner in corners] file(corner, ramp) using 1:2 with lines lc rgb colour(corner) \
                 title label(corner), \
             for [corner in corners] file(corner, ramp) using 1:3 with lines lc rgb colour(corner) dt 2
    } else {
        plot for [corner in corners] file(corner, ramp) using 1:2 with lines lc rgb colour(corner), \
             for [corner in corners] file(corner, ramp) using 1:3 with lines lc rgb colour(corner) dt 2, \
             NaN with lines lc rgb "#808080" title "I part (rtop)", \
             NaN with lines lc rgb "#808080" dt 2 title "V_{GS}/R part (ctat)"
    }

    # distance from the final current
    set logscale y
    set xrange [-10:60]
    set xtics -10,10,50
    set yrange [1e-4:100]
    set ytics auto
    set format y (first ? "10^{%T}" : "")
    if (first) { set ylabel "Error (% of final)" } else { unset ylabel }
    unset title
    set arrow 1 from 50, graph 0 to 50, graph 1 nohead lc rgb "#404040" dt 3
    set key top right
    plot for [corner in corners] file(corner, ramp) using 1:4 with lines lc rgb colour(corner), \
         for [corner in corners] file(corner, ramp) using 1:5 with lines lc rgb colour(corner) dt 2, \
         1 with lines lc rgb "#404040" dt 3 title (first ? "1 % and 50 µs limits" : "")
    unset arrow 1
}

unset multiplot
