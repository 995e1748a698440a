# =============================================================================
# pin_cases.tcl  Small cells with one good or bad port each
# =============================================================================
# Written as GDS into the current folder. Each cell is a 10 x 7 um m1
# block with two m2 straps down to its lower edge, where ports vdd and vss
# sit. Only pin_pass draws vss as the blocks must.

source [file join [file dirname [file normalize [info script]]] .. .. layout draw.tcl]
namespace import ::draw::*

# name, vss strap, vss pin box
set cases {
    pin_pass      {6.0 0.0 7.0 2.0}  {6.0 0.0 7.0 1.0}
    pin_narrow    {6.0 0.0 6.4 2.0}  {6.0 0.0 6.4 1.0}
    pin_uncovered {6.0 0.0 6.03 2.0} {6.0 0.0 7.0 1.0}
    pin_inside    {6.0 0.0 7.0 2.0}  {6.0 1.0 7.0 2.0}
}

foreach {name strap box} $cases {
    fresh $name
    rect m1 0.0 3.0 10.0 10.0
    rect m2 2.0 0.0 3.0 2.0
    rect m2 {*}$strap
    pin vdd m2 2.0 0.0 3.0 1.0 1
    pin vss m2 {*}$box 2
    select clear
    load $name
    select top cell
    gds write $name.gds
}
quit -noprompt
