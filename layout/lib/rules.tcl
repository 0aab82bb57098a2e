# sky130 front-end rules that our generators draw to, in um.
# Names follow the rule table of the kit's design rule manual.

namespace eval sca {
    variable rule
    array set rule {
        grid            0.005

        diff_space      0.27
        nfet_width_min  0.42

        poly_width      0.15
        poly_space      0.21
        poly_endcap     0.13
        poly_diff       0.075

        licon_size      0.17
        licon_space     0.17
        licon_diff_end  0.06
        licon_diff_side 0.04
        licon_tap_end   0.12
        licon_gate      0.055
        licon_poly_end  0.08
        licon_poly_side 0.05
        polycon_diff    0.19
        polycon_pdiff   0.235

        li_width        0.17
        li_space        0.17
        li_licon_end    0.08

        mcon_size       0.17
        mcon_space      0.19
        met1_space      0.14
        met1_mcon_end   0.06
        met1_mcon_side  0.03
        met1_area       0.083

        via1_size       0.26
        via1_end        0.03
        met2_space      0.14

        via2_size       0.28
        via2_end        0.045
        met3_via2       0.025
        met3_width      0.3
        met3_space      0.3

        via3_size       0.32
        met3_via3       0.03
        met4_via3       0.005
        met4_width      0.3

        implant_diff    0.125
        implant_space   0.38

        nwell_diff      0.18
        nwell_ndiff     0.34
        nwell_ptap      0.13
        nwell_width     0.84
        nwell_space     1.27
    }

    # LU.2 of the kit's Magic rules: every n-diffusion lies within this
    # distance of a contacted p-tap, counted from the contact and not across
    # an nwell. Tap rows therefore go at most twice this apart, contact to
    # contact, and nearer where an nwell blocks the way.
    set rule(tap_reach) 15.0

    # Magic draws via1 as the square that metal1 and metal2 share, the cut
    # and its enclosure (via.1a + 2 * via.4a), and wants both metals to reach
    # via1_end further on two opposite sides (via.5a - via.4a, met2.5 - met2.4).
    # It draws via2 the same way (via2.1a + 2 * via2.4), with metal2 reaching
    # via2_end further on two opposite sides and metal3 met3_via2 on all four,
    # and via3 (via3.1 + 2 * via3.4), with metal3 reaching met3_via3 further
    # on two opposite sides and metal4 met4_via3 on all four.
}

# Round a length to the manufacturing grid.
proc sca::snap {value} {
    variable rule
    return [expr {round($value / $rule(grid)) * $rule(grid)}]
}

# Snap up to the manufacturing grid
proc sca::snap_up {value} {
    variable rule
    return [expr {ceil($value / $rule(grid) - 1e-6) * $rule(grid)}]
}
