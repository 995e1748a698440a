# =============================================================================
# dcc_cases.tcl  Small pair arrays for the facing-drain test
# =============================================================================
# Drawn by the pair's own array procedure and written as GDS into the
# current folder. Only row_pass keeps the technique; every other case breaks
# it in one way.

source [file join [file dirname [file normalize [info script]]] .. .. layout core_pair.tcl]

set cases {
    row_pass        {{A> B<}}                    0.27
    common_centroid {{A< B>} {B< A>}}            0.27
    same_half       {{A> A< B> B<}}              0.27
    twice_minimum   {{A> B<}}                    0.54
    one_flipped     {{D< A> B< A> B> D>}}        0.27
}

foreach {name rows gap} $cases {
    core_pair::array $name $rows $gap
    load $name
    select top cell
    gds write $name.gds
}
quit -noprompt
