# DRC count and extracted netlist of sca_bias from the GDS in BIAS_GDS.
# Writes "drc N" and "done" to BIAS_RESULT, or "error" and the message; the
# netlist goes to BIAS_NETLIST and the extraction files to the working folder.

set result [open $env(BIAS_RESULT) w]
if {[catch {
    drc off
    gds read $env(BIAS_GDS)
    load sca_bias
    select top cell

    # full rule set over the whole cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    puts $result "drc [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts $result "why $why"
    }
    drc off

    # netlist with junctions, in um
    extract all
    ext2spice lvs
    ext2spice cthresh infinite
    ext2spice -o $env(BIAS_NETLIST)
    puts $result done
} message]} {
    puts $result "error [lindex [split $message \n] 0]"
}
close $result
quit -noprompt
