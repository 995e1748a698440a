# =============================================================================
# strike.gp  Recovery and peak error per struck junction
# Writes doc/plot_strike.png
# =============================================================================

height = 720
load "doc/plots/style.gp"
load data."/view_strike.gp"
set output "doc/plot_strike.png"

file  = data."/strike.dat"
limit = 3000

# Columns of strike.dat: the junction, then recovery and peak for each pulse
# fall time and held level in the order below.
shapes = "2e-10 2e-10 9e-09 9e-09"
levels = "0.5 1.3 0.5 1.3"
series(index)          = sprintf("%s fall, out %s V", word(shapes, index) eq "2e-10" ? "200 ps" : "9 ns", word(levels, index))
shade(index)           = word(shapes, index) eq "2e-10" ? 0x1f4e9c : 0xf08c3a
marker(index)          = word(levels, index) eq "0.5" ? 7 : 9
shift(index)           = -0.27 + 0.18 * (index - 1)
at_least(value, floor) = value < floor ? floor : value

set multiplot layout 2,1 margins 0.1,0.97,0.14,0.86 spacing 0,0.03 \
    title heading("201.8 fC on one drain, worst over the five corners")
set xrange [-0.6:*]
set offsets 0, 0.6, 0, 0
set xtics 1 format ""
set grid noxtics ytics
set logscale y
set format y "10^{%T}"

# recovery time, with anything under 10 ns drawn at 10 ns
set ylabel "Back within 2 mV (ns)"
set yrange [10:1e4]
set key at screen 0.535, screen 0.94 center top vertical maxrows 2 samplen 1.5
plot for [index=1:4] file using ($0 + shift(index)):(at_least(column(1 + index), 10)) with points \
         lc rgb shade(index) pt marker(index) ps 1.1 title series(index), \
     limit with lines lc rgb "#404040" dt 2 title "limit 3 µs"

# peak error
set ylabel "Peak error on out (mV)"
set yrange [1:1e4]
set xtics rotate by 40 right format "%s" noenhanced
unset key
plot for [index=1:4] file using ($0 + shift(index)):(column(5 + index)) with points \
         lc rgb shade(index) pt marker(index) ps 1.1, \
     file using 0:(NaN):xtic(1)

unset multiplot
