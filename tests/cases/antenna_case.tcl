# =============================================================================
# antenna_case.tcl  One gate on a metal1 strap of chosen length
# =============================================================================

# The strap's length comes from ANTENNA_STRAP in um. A 2000 um strap on a
# 0.15 x 0.42 um gate breaks the kit's metal1 ratio, a 2 um one does not.
set length $env(ANTENNA_STRAP)
cellname create antenna_case
load antenna_case

# transistor
box 0um 0um 1um 0.42um
paint ndiff
box 0.425um -0.5um 0.575um 0.92um
paint poly

# gate contact
box 0.33um 0.92um 0.67um 1.26um
paint poly
box 0.415um 1.005um 0.585um 1.175um
paint pc
box 0.33um 0.92um 0.67um 1.26um
paint li
box 0.415um 1.005um 0.585um 1.175um
paint mcon

# strap
box 0.33um 0.92um [expr {0.33 + $length}]um 1.26um
paint m1

extract no all
extract do local
extract all
feedback clear
antennacheck
puts "antenna_feedback [feedback count]"
quit -noprompt
