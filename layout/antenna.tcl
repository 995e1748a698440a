# =============================================================================
# antenna.tcl  Magic's antenna check on one built cell
# =============================================================================

# signoff runs no antenna rules on analog cells, so this check stands in.
# The cell and its GDS come from ANTENNA_CELL and ANTENNA_GDS. The count is
# printed as "antenna_feedback N" and is missing if any step failed.
set cell $env(ANTENNA_CELL)
set gds  $env(ANTENNA_GDS)

# Magic reads a missing file or cell as an empty cell, which would count
# no antennas, so both are checked first.
if {[catch {
    if {![file readable $gds]} {
        error "no file $gds"
    }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    extract no all
    extract do local
    extract all
    feedback clear
    antennacheck
    puts "antenna_feedback [feedback count]"
} message]} {
    puts "antenna: $message"
}
quit -noprompt
