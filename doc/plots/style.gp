# =============================================================================
# style.gp  Terminal, corner colours and run name for every plot
# =============================================================================

if (!exists("run")) {
    print "plots: give the run name, gnuplot -e \"run='NAME'\""
    exit status 1
}
if (!exists("data"))   data   = "build/plots"
if (!exists("height")) height = 500

set terminal pngcairo size 800,height font "DejaVu Sans,11" linewidth 1.5
set encoding utf8
set grid lc rgb "#d8d8d8"
set key noautotitle

# corner colours, cold blue and hot red, slow dark and fast light
corners = "tt ss_cold ss_hot ff_cold ff_hot"
colour(corner) = corner eq "tt"      ? 0x000000 : \
                 corner eq "ss_cold" ? 0x1f4e9c : \
                 corner eq "ss_hot"  ? 0xb2182b : \
                 corner eq "ff_cold" ? 0x4fa8e0 : 0xf08c3a
label(corner)  = corner eq "ss_cold" ? "ss 1.62 V -40 °C" : \
                 corner eq "ss_hot"  ? "ss 1.62 V 125 °C" : \
                 corner eq "ff_cold" ? "ff 1.98 V -40 °C" : \
                 corner eq "ff_hot"  ? "ff 1.98 V 125 °C" : "tt 1.8 V 27 °C"

# Title line of every plot. Each script first loads view_BENCH.gp from
# extract.tcl, which names the view of the core that the runs simulated.
heading(what) = what.", run ".run.", ".view
