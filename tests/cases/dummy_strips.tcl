# Strips for the dummy check in a top cell dummy_case, written to
# DUMMY_CASE_GDS. DUMMY_CASE_STRIPS lists the strips, 2 um apart, each as
# its gates from left to right with an optional region length in um between
# two gates:
#   D  dummy, its gate and both sides joined by local interconnect below
#   O  dummy tied to its inner side only, with the outer side open
#   L  as O, with labels of one name on both sides
#   A  gate with a poly contact above and diffusion nets of its own
#   G  both sides joined below as D, the gate on a poly contact above
# A gate may carry its length in um, as D:0.18. DUMMY_CASE_TYPE p draws pdiff
# in an n-well, and DUMMY_CASE_DIRECTION y turns the strips by 90 degrees.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib device.tcl]

set type [expr {[info exists env(DUMMY_CASE_TYPE)] ? $env(DUMMY_CASE_TYPE) : "n"}]
set direction [expr {[info exists env(DUMMY_CASE_DIRECTION)] ? $env(DUMMY_CASE_DIRECTION) : "x"}]
set width 0.42
set length 0.15
set region 0.34

set licon $sca::rule(licon_size)
set end_region [expr {$sca::rule(licon_diff_end) + $licon + $sca::rule(licon_gate)}]
set contact_y0 [sca::snap [expr {($width - $licon) / 2.0}]]
set contact_y1 [expr {$contact_y0 + $licon}]
set li_low [expr {$contact_y0 - $sca::rule(li_licon_end)}]
set li_high [expr {$contact_y1 + $sca::rule(li_licon_end)}]
set reach [expr {$sca::rule(polycon_pdiff) + $licon / 2.0}]
set gate_above [expr {$width + $reach}]
set gate_below [expr {-$reach}]
set pad_below [expr {$gate_below - $licon / 2.0 - $sca::rule(licon_poly_end)}]

# Contact with its local interconnect over a region from x0 to x1
proc contact {x0 x1 y0} {
    global licon contact_y0 contact_y1 li_low li_high
    set cx0 [sca::snap [expr {($x0 + $x1 - $licon) / 2.0}]]
    set cx1 [expr {$cx0 + $licon}]
    sca::rect $::contact_type $cx0 [expr {$y0 + $contact_y0}] $cx1 [expr {$y0 + $contact_y1}]
    sca::rect locali $cx0 [expr {$y0 + $li_low}] $cx1 [expr {$y0 + $li_high}]
    return [list $cx0 $cx1]
}

proc strip {gates y0} {
    global width length region end_region li_low li_high gate_above gate_below pad_below type

    # gates and regions along x
    set spans {}
    set kinds {}
    set x $end_region
    set space {}
    foreach token $gates {
        if {[string is double -strict $token]} {
            set space $token
            continue
        }
        if {[llength $spans]} {
            set x [expr {$x + ($space eq {} ? $region : $space)}]
        }
        lassign [split $token :] kind gate_length
        if {$gate_length eq {}} {set gate_length $length}
        lappend spans [list $x [expr {$x + $gate_length}]]
        lappend kinds $kind
        set x [expr {$x + $gate_length}]
        set space {}
    }
    set x1 [expr {[llength $spans] ? $x + $end_region : 1.0}]

    # diffusion and one contact in each region
    sca::rect [expr {$type eq "p" ? "pdiff" : "ndiff"}] 0 $y0 $x1 [expr {$y0 + $width}]
    if {$type eq "p"} {
        set well $sca::rule(nwell_diff)
        sca::rect nwell -$well [expr {$y0 - $well}] [expr {$x1 + $well}] [expr {$y0 + $width + $well}]
    }
    set edges [list 0 {*}[concat {*}$spans] $x1]
    set contacts {}
    foreach {rx0 rx1} $edges {
        lappend contacts [contact $rx0 $rx1 $y0]
    }

    # gates with their ties
    set count [llength $spans]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $spans $i] gx0 gx1
        set kind [lindex $kinds $i]
        set centre [expr {($gx0 + $gx1) / 2.0}]
        set endcap $sca::rule(poly_endcap)
        sca::rect poly $gx0 [expr {$y0 - $endcap}] $gx1 [expr {$y0 + $width + $endcap}]
        if {$kind in {A G}} {
            set pad [sca::poly_contact $centre [expr {$y0 + $gate_above}]]
            sca::rect poly $gx0 [expr {$y0 + $width}] $gx1 [lindex $pad 1]
        }
        if {$kind eq "A"} continue
        if {$kind eq "G"} {
            lassign [lindex $contacts $i] left_x0 left_x1
            lassign [lindex $contacts [expr {$i + 1}]] right_x0 right_x1
            sca::rect locali $left_x0 [expr {$y0 + $pad_below}] $right_x1 [expr {$y0 + $li_low}]
            continue
        }
        set pad [sca::poly_contact $centre [expr {$y0 + $gate_below}]]
        sca::rect poly $gx0 [lindex $pad 3] $gx1 $y0
        lassign [lindex $contacts $i] left_x0 left_x1
        lassign [lindex $contacts [expr {$i + 1}]] right_x0 right_x1
        set inner_right [expr {2 * $i < $count}]
        switch -- $kind {
            D {
                sca::rect locali $left_x0 [expr {$y0 + $pad_below}] $right_x1 [expr {$y0 + $li_low}]
            }
            O - L {
                if {$inner_right} {
                    sca::rect locali [expr {$centre - $::licon / 2.0}] [expr {$y0 + $pad_below}] $right_x1 [expr {$y0 + $li_low}]
                } else {
                    sca::rect locali $left_x0 [expr {$y0 + $pad_below}] [expr {$centre + $::licon / 2.0}] [expr {$y0 + $li_low}]
                }
                if {$kind eq "L"} {
                    foreach cx [list $left_x0 $right_x0] {
                        sca::box $cx [expr {$y0 + $li_low}] [expr {$cx + $::licon}] [expr {$y0 + $li_high}]
                        label tie c locali
                    }
                }
            }
            default {error "unknown gate kind '$kind'"}
        }
    }
}

drc off
set contact_type [expr {$type eq "p" ? "pdiffc" : "ndiffc"}]
cellname rename (UNNAMED) dummy_case_strips
load dummy_case_strips
set y0 0
foreach gates $env(DUMMY_CASE_STRIPS) {
    strip $gates $y0
    set y0 [expr {$y0 + 2.0}]
}

load dummy_case
box 0 0 0 0
getcell dummy_case_strips
if {$direction eq "y"} {
    clockwise 90
}
select clear

gds write $env(DUMMY_CASE_GDS)
quit -noprompt
