# DRAWING HELPERS

# Rectangle on the 5 nm grid, corners in um in any order
proc rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend coords [format %.3fum [expr {round($value / 0.005) * 0.005}]]
    }
    box values {*}$coords
    paint $layer
}

# Labelled port rectangle, numbered in the cell's port order
proc port_pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Single via centred on (x, y) with landing pads on both metals
proc via {x y level} {
    lassign [lindex {{} {via1 0.26 m1 0.32 m2 0.32} {via2 0.28 m2 0.37 m3 0.5}
                     {via3 0.32 m3 0.5 m4 0.5}} $level] cut size below pad_below above pad_above
    foreach {layer size} [list $below $pad_below $above $pad_above $cut $size] {
        set half [expr {$size / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

namespace eval lc_pair {
    variable centre 0
}

# LC PAIR HELPERS

proc lc_pair::snap_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc lc_pair::fill {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
}

proc lc_pair::fill_pair {layer x1 y1 x2 y2} {
    variable centre
    fill $layer $x1 $y1 $x2 $y2
    fill $layer [expr {2 * $centre - $x1}] $y1 [expr {2 * $centre - $x2}] $y2
}

proc lc_pair::fill_local {layer cx cy side x1 y1 x2 y2} {
    fill $layer [expr {$cx + $side * $x1}] [expr {$cy + $y1}] \
        [expr {$cx + $side * $x2}] [expr {$cy + $y2}]
}

# Tap strip 0.41 um wide with one contact row. Contacts stop 0.66 um short of
# each end so that strips can meet in corners and tees.
proc lc_pair::tap_bar {diff contact x1 y1 x2 y2 metal} {
    set inset 0.66
    fill $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set mid [expr {($y1 + $y2) / 2.0}]
        fill $contact [expr {$x1 + $inset}] [expr {$mid - 0.085}] [expr {$x2 - $inset}] [expr {$mid + 0.085}]
        fill li $x1 [expr {$mid - 0.085}] $x2 [expr {$mid + 0.085}]
        fill mcon [expr {$x1 + $inset}] [expr {$mid - 0.085}] [expr {$x2 - $inset}] [expr {$mid + 0.085}]
        fill m1 $x1 [expr {$mid - $metal / 2.0}] $x2 [expr {$mid + $metal / 2.0}]
    } else {
        set mid [expr {($x1 + $x2) / 2.0}]
        fill $contact [expr {$mid - 0.085}] [expr {$y1 + $inset}] [expr {$mid + 0.085}] [expr {$y2 - $inset}]
        fill li [expr {$mid - 0.085}] $y1 [expr {$mid + 0.085}] $y2
        fill mcon [expr {$mid - 0.085}] [expr {$y1 + $inset}] [expr {$mid + 0.085}] [expr {$y2 - $inset}]
        fill m1 [expr {$mid - $metal / 2.0}] $y1 [expr {$mid + $metal / 2.0}] $y2
    }
}

proc lc_pair::tap_ring {diff contact x1 y1 x2 y2 metal} {
    set width 0.41
    tap_bar $diff $contact $x1 $y1 $x2 [expr {$y1 + $width}] $metal
    tap_bar $diff $contact $x1 [expr {$y2 - $width}] $x2 $y2 $metal
    tap_bar $diff $contact $x1 $y1 [expr {$x1 + $width}] $y2 $metal
    tap_bar $diff $contact [expr {$x2 - $width}] $y1 $x2 $y2 $metal
}

# Stack from metal1 up to metal3, centred on (x, y)
proc lc_pair::stack {x y} {
    fill m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    fill m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    fill via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    fill via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    fill m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Metal2 to metal3 landing with a via2 array
proc lc_pair::landing {x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] left right
    lassign [lsort -real [list $y1 $y2]] bottom top
    fill m2 $left $bottom $right $top
    fill m3 $left $bottom $right $top
    fill via2 [expr {$left + 0.1}] [expr {$bottom + 0.1}] [expr {$right - 0.1}] [expr {$top - 0.1}]
}

# DEVICE WITH ITS WIRING
#
# Each end of the row carries one dummy poly stripe over field, left
# floating. Gate contacts alternate between top and bottom, so the two gate
# straps are joined by a metal1 line on the outer side. The straps sit 0.3 um
# out from the contacts on short stubs to keep them clear of the drain stripe
# ends. The strap that feeds the gate from the cross-coupling wire carries the
# whole gate current at 2.4 GHz, so it is twice as wide as the other one.
# Coordinates are local to the device centre, with x mirrored when side is -1.

proc lc_pair::device {cell instance cx cy side nf width pad source_y drain_y strap cross drain_to cross_to} {
    # The generator contacts the first gate at the bottom, and the straps
    # below expect it on top, so the cell is placed upside down.
    box values [snap_um $cx] [snap_um $cy] [snap_um $cx] [snap_um $cy]
    if {$side > 0} {
        getcell $cell v child 0 0 parent [snap_um $cx] [snap_um $cy]
    } else {
        getcell $cell 180 child 0 0 parent [snap_um $cx] [snap_um $cy]
    }
    identify $instance

    set half [expr {(0.48 * $nf + 0.29) / 2.0}]
    set edge [expr {$width / 2.0}]
    set gate0 [expr {0.385 - $half}]
    set top_end [expr {$gate0 + 0.48 * ($nf - 2) + 0.145}]
    set bottom_end [expr {$gate0 + 0.48 * ($nf - 1) + 0.145}]
    set join [expr {-$half - 1.08}]

    # dummy poly
    # The stripes stand the poly.4 minimum of 0.075 um off the diffusion
    # ends, which puts them 0.055 um further out than one gate pitch.
    foreach end {-1 1} {
        set x [expr {$end * ($half + 0.15)}]
        fill_local poly $cx $cy $side [expr {$x - 0.075}] [expr {-$edge - 0.13}] \
            [expr {$x + 0.075}] [expr {$edge + 0.13}]
    }

    # gate straps
    set inner [expr {$pad + 0.3}]
    set narrow [expr {$strap / 2.0}]
    if {$cross eq "top"} {
        set top_outer [expr {$inner + $strap}]
        set bottom_outer [expr {$inner + $narrow}]
    } else {
        set top_outer [expr {$inner + $narrow}]
        set bottom_outer [expr {$inner + $strap}]
    }
    fill_local m1 $cx $cy $side $join $inner $top_end $top_outer
    fill_local m1 $cx $cy $side $join [expr {-$bottom_outer}] $bottom_end [expr {-$inner}]
    fill_local m1 $cx $cy $side $join [expr {-$bottom_outer}] [expr {$join + $narrow}] $top_outer
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$gate0 + 0.48 * $j}]
        if {$j % 2 == 0} {
            fill_local m1 $cx $cy $side [expr {$x - 0.145}] [expr {$pad - 0.115}] [expr {$x + 0.145}] $inner
        } else {
            fill_local m1 $cx $cy $side [expr {$x - 0.145}] [expr {-$inner}] [expr {$x + 0.145}] [expr {0.115 - $pad}]
        }
    }

    # source and drain stripes to metal2
    # Metal1 covers each stripe only in a short pad under its own band, which
    # keeps tank metal away from the source stripes along the fingers.
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {0.145 - $half + 0.48 * $k}]
        if {$k % 2 == 0} {
            set y $source_y
        } else {
            set y $drain_y
        }
        fill_local m1 $cx $cy $side [expr {$x - 0.13}] [expr {$y - 0.33}] [expr {$x + 0.13}] [expr {$y + 0.33}]
        fill_local mcon $cx $cy $side [expr {$x - 0.085}] [expr {$y - 0.27}] [expr {$x + 0.085}] [expr {$y + 0.27}]
        fill_local via1 $cx $cy $side [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    }
    fill_local m2 $cx $cy $side [expr {0.495 - $half}] [expr {$drain_y - 0.4}] \
        [expr {$side * ($drain_to - $cx)}] [expr {$drain_y + 0.4}]

    # gate to the far tank node
    set cross_end [expr {$side * ($cross_to - $cx)}]
    if {$cross eq "top"} {
        fill_local via1 $cx $cy $side [expr {$top_end - 2.6}] [expr {$inner + 0.05}] \
            [expr {$top_end - 0.05}] [expr {$top_outer - 0.05}]
        fill_local m2 $cx $cy $side [expr {$top_end - 2.65}] [expr {$inner - 0.2}] \
            $cross_end [expr {$top_outer + 0.2}]
    } else {
        fill_local via1 $cx $cy $side [expr {$bottom_end - 2.6}] [expr {0.05 - $bottom_outer}] \
            [expr {$bottom_end - 0.05}] [expr {-0.05 - $inner}]
        fill_local m2 $cx $cy $side [expr {$bottom_end - 2.65}] [expr {-0.2 - $bottom_outer}] \
            $cross_end [expr {0.2 - $inner}]
    }
}

proc draw_lc_pair {} {
    load lc_pair -silent
    select top cell
    select area
    delete
    box values 0 0 0 0

    # DEVICE CELLS
    set nmos_fingers 28
    set pmos_fingers 36
    set nmos_width 5.0
    set pmos_width 10.0
    foreach {type instance nf w} [list nfet xmn1 $nmos_fingers $nmos_width pfet xmp1 $pmos_fingers $pmos_width] {
        set params [sky130::sky130_fd_pr__${type}_01v8_defaults]
        dict set params w $w
        dict set params l 0.15
        dict set params nf $nf
        dict set params guard 0
        dict set params viasrc 0
        dict set params viadrn 0
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 $instance {*}$params
        set cell($type) [instance list celldef $instance]
        select cell $instance
        delete
    }
    select clear

    # FLOORPLAN
    set guard_tap 0.705          ;# cell edge to inner edge of the guard ring tap
    set well_gap 0.5             ;# tap to a well of another net
    set pwell_margin 0.3         ;# body ring to the n-well around its p-well
    set dnw_inside 1.2           ;# n-well overlap inside the deep n-well edge
    set dnw_outside 0.5
    set dnw_space 4.57           ;# deep n-well to the p-channel n-wells
    set strip 0.75               ;# half width of the n-well between the p-wells
    set nwell_split 1.0          ;# half gap between the two p-channel n-wells
    set ring_reach 1.69          ;# diffusion end to the body ring edge, past the dummy poly
    set nmos_reach [expr {(0.48 * $nmos_fingers + 0.29) / 2.0 + $ring_reach}]
    set pmos_reach [expr {(0.48 * $pmos_fingers + 0.29) / 2.0 + $ring_reach}]
    set nmos_pad [expr {$nmos_width / 2.0 + 0.275}]
    set pmos_pad [expr {$pmos_width / 2.0 + 0.32}]
    # Much of the gate strap capacitance goes to the body ring metal, so each
    # ring stands a fixed distance off the wide strap.
    set nmos_strap 0.6
    set pmos_strap 0.9
    set strap_clear 0.4          ;# wide gate strap to the inner edge of its body ring
    set nmos_reach_y [expr {$nmos_pad + 0.3 + $nmos_strap + $strap_clear + 0.41}]
    set pmos_reach_y [expr {$pmos_pad + 0.3 + $pmos_strap + $strap_clear + 0.41}]

    set half_width [expr {ceil(100 * ($nwell_split + 0.6 + 2 * $pmos_reach + $well_gap + $guard_tap)) / 100.0}]
    set width [expr {2 * $half_width}]
    set centre $half_width
    set lc_pair::centre $centre
    set nmos_x [expr {$centre - $strip - $pwell_margin - $nmos_reach}]
    set pmos_x [expr {$centre - $nwell_split - 0.3 - $pmos_reach}]
    set dnw_half [expr {$centre - $nmos_x + $nmos_reach + $pwell_margin + $dnw_inside}]

    set dnw_bottom [expr {$guard_tap + $well_gap + $dnw_outside}]
    set nmos_y [expr {$dnw_bottom + $dnw_inside + $pwell_margin + $nmos_reach_y}]
    set dnw_top [expr {$nmos_y + $nmos_reach_y + $pwell_margin + $dnw_inside}]
    set pmos_well [expr {$dnw_top + $dnw_space}]
    set pmos_y [expr {$pmos_well + 0.3 + $pmos_reach_y}]
    set height [expr {$pmos_y + $pmos_reach_y + 0.3 + $well_gap + $guard_tap}]
    set guard_mid [expr {($dnw_top + $dnw_outside + $pmos_well) / 2.0}]

    set trunk_in 1.0             ;# tank trunk edges from the centre line
    set trunk_out 1.6

    # SUBSTRATE GUARD RING
    lc_pair::tap_ring psd psc 0.295 0.295 [expr {$width - 0.295}] [expr {$height - 0.295}] 1.0
    lc_pair::tap_bar psd psc 0.295 [expr {$guard_mid - 0.205}] [expr {$width - 0.295}] \
        [expr {$guard_mid + 0.205}] 1.0

    # DEEP N-WELL AND ITS N-WELL RING
    lc_pair::fill dnwell [expr {$centre - $dnw_half}] $dnw_bottom [expr {$centre + $dnw_half}] $dnw_top
    lc_pair::fill nwell [expr {$centre - $dnw_half - $dnw_outside}] [expr {$dnw_bottom - $dnw_outside}] \
        [expr {$centre + $dnw_half + $dnw_outside}] [expr {$dnw_top + $dnw_outside}]
    foreach {x1 x2} [list [expr {$centre - $dnw_half + $dnw_inside}] [expr {$centre - $strip}] \
                         [expr {$centre + $strip}] [expr {$centre + $dnw_half - $dnw_inside}]] {
        box values [lc_pair::snap_um $x1] [lc_pair::snap_um [expr {$dnw_bottom + $dnw_inside}]] \
            [lc_pair::snap_um $x2] [lc_pair::snap_um [expr {$dnw_top - $dnw_inside}]]
        erase nwell
    }
    set tap_half [expr {$dnw_half - 0.145}]
    lc_pair::tap_ring nsd nsc [expr {$centre - $tap_half}] [expr {$dnw_bottom + 0.145}] \
        [expr {$centre + $tap_half}] [expr {$dnw_top - 0.145}] 0.23
    lc_pair::tap_bar nsd nsc [expr {$centre - 0.205}] [expr {$dnw_bottom + 0.145}] \
        [expr {$centre + 0.205}] [expr {$dnw_top - 0.145}] 0.23

    # BODY RINGS
    foreach x [list $nmos_x [expr {2 * $centre - $nmos_x}]] {
        lc_pair::tap_ring psd psc [expr {$x - $nmos_reach}] [expr {$nmos_y - $nmos_reach_y}] \
            [expr {$x + $nmos_reach}] [expr {$nmos_y + $nmos_reach_y}] 0.23
    }
    foreach x [list $pmos_x [expr {2 * $centre - $pmos_x}]] {
        lc_pair::fill nwell [expr {$x - $pmos_reach - 0.3}] [expr {$pmos_y - $pmos_reach_y - 0.3}] \
            [expr {$x + $pmos_reach + 0.3}] [expr {$pmos_y + $pmos_reach_y + 0.3}]
        lc_pair::tap_ring nsd nsc [expr {$x - $pmos_reach}] [expr {$pmos_y - $pmos_reach_y}] \
            [expr {$x + $pmos_reach}] [expr {$pmos_y + $pmos_reach_y}] 0.23
    }

    # TRANSISTORS
    # Both left devices take their gate wire over the top, so each tank node
    # has one crossing towards a cell edge and one towards the middle. That
    # keeps the P and N wiring capacitance equal.
    set nmos_source -0.85        ;# band centres from the device centre
    set nmos_drain 1.0
    set pmos_source -2.5
    set pmos_drain 2.0
    set p_drain [expr {$centre - $trunk_in}]
    set n_cross [expr {$centre + $trunk_out}]
    set n_drain [expr {2 * $centre - $p_drain}]
    set p_cross [expr {2 * $centre - $n_cross}]
    set mirror_nmos [expr {2 * $centre - $nmos_x}]
    set mirror_pmos [expr {2 * $centre - $pmos_x}]
    foreach {instance x side cross drain_to cross_to} [list \
        xmn1 $nmos_x 1 top $p_drain $n_cross xmn2 $mirror_nmos -1 bottom $n_drain $p_cross] {
        lc_pair::device $cell(nfet) $instance $x $nmos_y $side $nmos_fingers $nmos_width $nmos_pad \
            $nmos_source $nmos_drain $nmos_strap $cross $drain_to $cross_to
    }
    foreach {instance x side cross drain_to cross_to} [list \
        xmp1 $pmos_x 1 top $p_drain $n_cross xmp2 $mirror_pmos -1 bottom $n_drain $p_cross] {
        lc_pair::device $cell(pfet) $instance $x $pmos_y $side $pmos_fingers $pmos_width $pmos_pad \
            $pmos_source $pmos_drain $pmos_strap $cross $drain_to $cross_to
    }

    # SUPPLY AND TAIL BUSES
    # The buses are kept narrow (1.2 um tail, 1.5 um supply, about twice the
    # width metal2 needs for 2.7 mA) because every micron of bus across the
    # fingers adds tank capacitance.
    set tail_low [expr {$nmos_y + $nmos_source - 0.6}]
    set tail_high [expr {$nmos_y + $nmos_source + 0.6}]
    set vdd_low [expr {$pmos_y + $pmos_source - 0.75}]
    set vdd_high [expr {$pmos_y + $pmos_source + 0.75}]
    lc_pair::fill m2 0 $tail_low $width $tail_high
    lc_pair::fill m2 0 $vdd_low $width $vdd_high
    set riser [expr {$centre - $dnw_half + 1.0}]
    set ring_top [expr {$dnw_top - 0.35}]
    lc_pair::fill_pair m1 $riser [expr {$ring_top - 0.25}] [expr {$riser + 0.9}] [expr {$ring_top + 0.25}]
    lc_pair::fill_pair via1 [expr {$riser + 0.05}] [expr {$ring_top - 0.2}] [expr {$riser + 0.85}] [expr {$ring_top + 0.2}]
    lc_pair::fill_pair m2 $riser [expr {$ring_top - 0.25}] [expr {$riser + 0.9}] $vdd_high

    # TANK TRUNKS
    lc_pair::fill_pair m3 [expr {$centre - $trunk_out}] 0 [expr {$centre - $trunk_in}] $height
    set left [expr {$centre - $trunk_out}]
    set right [expr {$centre - $trunk_in}]
    foreach y [list [expr {$nmos_y + $nmos_drain}] [expr {$pmos_y + $pmos_drain}]] {
        lc_pair::landing $left [expr {$y - 0.6}] $right [expr {$y + 0.6}]
        lc_pair::landing [expr {2 * $centre - $right}] [expr {$y - 0.6}] [expr {2 * $centre - $left}] [expr {$y + 0.6}]
    }
    foreach {y pad strap} [list $nmos_y $nmos_pad $nmos_strap $pmos_y $pmos_pad $pmos_strap] {
        set low [expr {$y - $pad - 0.1}]
        set high [expr {$y - $pad - 0.5 - $strap}]
        lc_pair::landing $left $low $right $high
        lc_pair::landing [expr {2 * $centre - $right}] [expr {2 * $y - $low}] \
            [expr {2 * $centre - $left}] [expr {2 * $y - $high}]
    }

    # BODY LINES
    # Each stack sits 0.2 um outward of its ring centre line to clear the wide
    # gate strap inside the ring.
    set nmos_body_x [expr {$centre - 6.245}]
    set pmos_body_x [expr {$centre - 17.0}]
    foreach {x y} [list $nmos_body_x [expr {$nmos_y - $nmos_reach_y + 0.205}] \
                       $pmos_body_x [expr {$pmos_y - $pmos_reach_y + 0.205}]] {
        lc_pair::stack $x [expr {$y - 0.2}]
        lc_pair::stack [expr {2 * $centre - $x}] [expr {$y - 0.2}]
        lc_pair::fill_pair m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $y
    }

    # PINS
    set edge 0.5
    set p_left [expr {$centre - $trunk_out}]
    set p_right [expr {$centre - $trunk_in}]
    foreach {name index layer x1 y1 x2 y2} [list \
        VDD 1 m2 0 $vdd_low $edge $vdd_high \
        VDD 1 m2 [expr {$width - $edge}] $vdd_low $width $vdd_high \
        VSS 2 m1 0 [expr {$guard_mid - 0.5}] $edge [expr {$guard_mid + 0.5}] \
        VSS 2 m1 [expr {$width - $edge}] [expr {$guard_mid - 0.5}] $width [expr {$guard_mid + 0.5}] \
        P 3 m3 $p_left 0 $p_right $edge \
        P 3 m3 $p_left [expr {$height - $edge}] $p_right $height \
        N 4 m3 [expr {2 * $centre - $p_right}] 0 [expr {2 * $centre - $p_left}] $edge \
        N 4 m3 [expr {2 * $centre - $p_right}] [expr {$height - $edge}] [expr {2 * $centre - $p_left}] $height \
        TAIL 5 m2 0 $tail_low $edge $tail_high \
        TAIL 5 m2 [expr {$width - $edge}] $tail_low $width $tail_high \
        BNP 6 m3 [expr {$nmos_body_x - 0.25}] 0 [expr {$nmos_body_x + 0.25}] $edge \
        BNN 7 m3 [expr {2 * $centre - $nmos_body_x - 0.25}] 0 [expr {2 * $centre - $nmos_body_x + 0.25}] $edge \
        BPP 8 m3 [expr {$pmos_body_x - 0.25}] 0 [expr {$pmos_body_x + 0.25}] $edge \
        BPN 9 m3 [expr {2 * $centre - $pmos_body_x - 0.25}] 0 [expr {2 * $centre - $pmos_body_x + 0.25}] $edge] {
        port_pin $name $index $layer $x1 $y1 $x2 $y2
    }
    box values 0 0 0 0
}

# CAP BANK HELPERS

proc bank_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $x $y $level
    }
}

# Tap ring 0.41 um wide inside the given outer edge
proc bank_ring {tap contact x1 y1 x2 y2} {
    set band 0.41
    set inner [list [expr {$x1 + $band}] [expr {$y1 + $band}] [expr {$x2 - $band}] [expr {$y2 - $band}]]
    lassign $inner u1 v1 u2 v2
    foreach layer [list $tap li m1] {
        rect $layer $x1 $y1 $x2 $v1
        rect $layer $x1 $v2 $x2 $y2
        rect $layer $x1 $y1 $u1 $y2
        rect $layer $u2 $y1 $x2 $y2
    }
    set edge 0.12
    set half [expr {$band / 2}]
    foreach layer [list $contact viali] {
        rect $layer [expr {$x1 + $edge}] [expr {$y1 + $edge}] [expr {$x2 - $edge}] [expr {$v1 - $edge}]
        rect $layer [expr {$x1 + $edge}] [expr {$v2 + $edge}] [expr {$x2 - $edge}] [expr {$y2 - $edge}]
        rect $layer [expr {$x1 + $edge}] [expr {$y1 + $edge}] [expr {$u1 - $edge}] [expr {$y2 - $edge}]
        rect $layer [expr {$u2 + $edge}] [expr {$y1 + $edge}] [expr {$x2 - $edge}] [expr {$y2 - $edge}]
    }
}

# Generated device cell, without an instance
proc bank_device {kind values} {
    set parameters [sky130::${kind}_defaults]
    foreach {key value} $values {
        dict set parameters $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$kind bank_scratch {*}$parameters
    set cell [instance list celldef bank_scratch]
    select cell bank_scratch
    delete
    return $cell
}

# Orientation "h" mirrors the cell left to right about its origin, "v" top to bottom,
# and "180" does both
proc bank_place {cell name x y {orientation {}}} {
    select clear
    getcell $cell {*}$orientation child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc draw_cap_bank {} {
    load cap_bank -silent
    edit

    # FLOORPLAN
    set half_width 31.6           ;# cell spans x = -31.6 .. 31.6, centre line at x = 0
    set height 88.0
    set outer 27.35               ;# outer edge of every MIM bottom plate
    set spine_in [expr {$outer + 0.6}]
    set spine_out [expr {$outer + 3.6}]
    set tune_row 11.8             ;# varactors and CF halves
    set varactor_x 19.8           ;# clear of the CF halves
    set fixed_side 9.6            ;# CF halves, as in the schematic
    set rows {2 30.6 1 49.6 0 68.1}
    set sizes {0 8.41 1 11.98 2 16.99}
    set chain_fingers {0 1 1 2 2 4}   ;# per chain
    set code_x {0 {-2.0 2.0} 1 {-1.0 1.0} 2 {0.0}}   ;# gate feeds in pairs about the centre line
    set resistor_x {0 7.03 1 6.2 2 5.37}
    set codeb_y {0 77.6 1 78.3 2 79.0}
    set code_y {0 80.1 1 80.8 2 81.5}
    set inverter_x {0 -3.0 1 3.0 2 0.0}
    set strap 2.0                 ;# A strap above and B strap below each switch centre
    set ring_x 3.81
    set ring_y 8.76

    # DEVICE CELLS
    foreach bit {0 1 2} {
        set size [dict get $sizes $bit]
        set mim($bit) [bank_device sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]]
        # Source and drain vias stop at 90% of the finger to leave room for the gate straps.
        set chain($bit) [bank_device sky130_fd_pr__nfet_01v8 \
            [list w 15 l 0.15 nf [dict get $chain_fingers $bit] guard 0 viasrc 90 viadrn 90]]
    }
    set fixed [bank_device sky130_fd_pr__cap_mim_m3_1 [list w $fixed_side l $fixed_side]]
    set varactor [bank_device sky130_fd_pr__pfet_01v8 {w 9 l 0.5 nf 10 guard 0 topc 1 botc 0}]
    set resistors [bank_device sky130_fd_pr__res_high_po_0p35 {w 0.35 l 30 nx 3 guard 0}]
    set inverter_n [bank_device sky130_fd_pr__nfet_01v8 {w 0.5 l 0.5 nf 1 guard 0 topc 1 botc 0}]
    set inverter_p [bank_device sky130_fd_pr__pfet_01v8 {w 1 l 0.5 nf 1 guard 0 topc 0 botc 1}]

    # OUTER GUARD RING AND RAILS
    bank_ring psd psc -$half_width 0 $half_width $height
    rect m1 -$half_width 0 $half_width 1.0
    rect m2 -$half_width 1.5 $half_width 2.3
    rect m2 -$half_width 86.0 $half_width 86.6

    # TANK SPINES
    rect m4 -$spine_out 0 -$spine_in $height
    rect m4 $spine_in 0 $spine_out $height

    # FIXED CAPACITOR HALVES
    # CFN is the mirror image of CFP, so both bottom-plate strips face the centre line and each
    # side crosses to the far half above the pair, P on the upper track and N on the lower one.
    # The N legs run on up to the upper track as well, to keep the metal of both sides equal.
    set fixed_half [expr {$fixed_side / 2 + 0.93}]
    set fixed_x [expr {$fixed_half + 0.4}]
    bank_place $fixed xcfp -$fixed_x $tune_row
    bank_place $fixed xcfn $fixed_x $tune_row h
    set gate_y [expr {$tune_row + 4.7125}]
    set plate_edge [expr {$fixed_x + $fixed_half - 0.6}]
    set plate_top [expr {$tune_row + $fixed_side / 2 + 0.2}]
    set top_inner [expr {$fixed_x - $fixed_half + 1.855}]   ;# top-plate metal edge beside the strip
    set upper [expr {$plate_top + 1.85}]
    set lower [expr {$plate_top + 0.85}]
    set leg_top [expr {$upper + 0.25}]
    foreach side {-1 1} track [list $upper $lower] {
        rect m4 [expr {$side * $spine_in}] [expr {$gate_y - 0.75}] [expr {$side * $plate_edge}] [expr {$gate_y + 0.75}]
        rect m4 [expr {$side * $top_inner}] [expr {$plate_top - 0.8}] [expr {$side * ($top_inner + 0.6)}] $leg_top
        rect m4 [expr {$side * ($top_inner + 0.6)}] [expr {$track - 0.25}] [expr {-$side * 1.2}] [expr {$track + 0.25}]
        via [expr {-$side * 0.95}] $track 3
        rect m3 [expr {-$side * 1.2}] [expr {$plate_top - 0.3}] [expr {-$side * 0.7}] $leg_top
    }

    # VARACTORS
    foreach side {-1 1} name {xmvp xmvn} {
        set x0 [expr {$side * $varactor_x}]
        bank_place $varactor $name $x0 $tune_row [expr {$side < 0 ? "" : "h"}]
        for {set j 0} {$j <= 10} {incr j} {
            set stripe($j) [expr {$x0 + ($j - 5) * 0.79}]
        }
        set y $tune_row
        rect m1 [expr {$stripe(0) + 0.395 - 0.23}] [expr {$y + 4.525}] \
            [expr {$stripe(10) - 0.395 + 0.23}] [expr {$y + 4.9}]

        # One floating dummy poly stripe at each end, 0.075 um (poly.4) off the diffusion.
        # With top contacts only, the generator puts the diffusion 0.18 um below the row
        # centre, from y - 4.68 to y + 4.32.
        foreach end {0 10} outward {-1 1} {
            set x [expr {$stripe($end) + $outward * 0.47}]
            rect poly [expr {$x - 0.25}] [expr {$y - 4.81}] [expr {$x + 0.25}] [expr {$y + 4.45}]
        }
        foreach dx {-3.0 -1.0 1.0 3.0} {
            bank_stack [expr {$x0 + $dx}] $gate_y 1 4
        }
        rect nwell [expr {$x0 - 6.2}] [expr {$y - 6.3}] [expr {$x0 + 6.2}] [expr {$y + 5.95}]
        bank_ring nsd nsc [expr {$x0 - 6.0}] [expr {$y - 6.1}] [expr {$x0 + 6.0}] [expr {$y + 5.75}]
        rect m1 [expr {$stripe(0) - 0.115}] [expr {$y - 5.69}] [expr {$stripe(10) + 0.115}] [expr {$y - 4.68}]
        rect m1 [expr {$x0 - 2.0}] 1.5 [expr {$x0 + 2.0}] [expr {$y - 5.69}]
        rect via1 [expr {$x0 - 1.8}] 1.77 [expr {$x0 + 1.8}] 2.03
    }

    # SWITCHED CAPACITORS
    foreach {bit row} $rows {
        set size [dict get $sizes $bit]
        set plate_half [expr {$size / 2 + 0.93}]
        set inside [expr {$outer - 2 * $plate_half}]
        bank_place $mim($bit) xc${bit}p [expr {-$outer + $plate_half}] $row
        bank_place $mim($bit) xc${bit}n [expr {$outer - $plate_half}] $row h
        set top_half [expr {$size / 2 - 0.3}]
        rect m4 -$spine_in [expr {$row - $top_half}] [expr {-$outer + 0.8}] [expr {$row + $top_half}]
        rect m4 [expr {$outer - 0.8}] [expr {$row - $top_half}] $spine_in [expr {$row + $top_half}]

        # A to the P-side bottom plate, B to the N-side bottom plate
        set a_y [expr {$row + $strap}]
        set b_y [expr {$row - $strap}]
        rect m3 [expr {-$inside - 0.3}] [expr {$a_y - 0.5}] -4.05 [expr {$a_y + 0.5}]
        rect m3 4.05 [expr {$b_y - 0.5}] [expr {$inside + 0.3}] [expr {$b_y + 0.5}]
        via -4.3 $a_y 2
        via 4.3 $b_y 2

        # The switch is split into two mirrored chains with their nets swapped, so that A and B
        # get the same diffusion area. The generator contacts the first gate at the bottom, and
        # the gate lines expect it on top, so both chains are placed upside down.
        set fingers [dict get $chain_fingers $bit]
        set chain_half [expr {$fingers * 0.24 + 0.145}]
        set centre [expr {$chain_half + 0.3}]
        bank_place $chain($bit) xms${bit}a -$centre $row v
        bank_place $chain($bit) xms${bit}b $centre $row 180
        set a_stripes {}
        set b_stripes {}
        for {set j 0} {$j <= $fingers} {incr j} {
            set x [expr {-$centre - $fingers * 0.24 + $j * 0.48}]
            if {$j % 2 == 0} {
                lappend a_stripes $x
                lappend b_stripes [expr {-$x}]
            } else {
                lappend b_stripes $x
                lappend a_stripes [expr {-$x}]
            }
        }
        foreach x $a_stripes { via $x $a_y 1 }
        foreach x $b_stripes { via $x $b_y 1 }
        rect m2 -4.5 [expr {$a_y - 0.2}] [expr {max(0, [tcl::mathfunc::max {*}$a_stripes]) + 0.16}] [expr {$a_y + 0.2}]
        rect m2 [expr {min(0, [tcl::mathfunc::min {*}$b_stripes]) - 0.16}] [expr {$b_y - 0.2}] 4.5 [expr {$b_y + 0.2}]

        set top_pads {}
        set bottom_pads {}
        for {set i 0} {$i < $fingers} {incr i} {
            set x [expr {-$centre - ($fingers - 1) * 0.24 + $i * 0.48}]
            if {$i % 2 == 0} {
                lappend top_pads $x [expr {-$x}]
            } else {
                lappend bottom_pads $x [expr {-$x}]
            }
        }
        set taps [dict get $code_x $bit]
        foreach pads [list $top_pads $bottom_pads] side {1 -1} {
            if {![llength $pads]} continue
            set left [expr {min([tcl::mathfunc::min {*}$pads] - 0.145, [tcl::mathfunc::min {*}$taps] - 0.2)}]
            set right [expr {-$left}]
            set y1 [expr {$row + $side * 7.63}]
            set y2 [expr {$row + $side * 7.96}]
            rect m1 $left [expr {min($y1, $y2)}] $right [expr {max($y1, $y2)}]
            foreach x $taps {
                bank_stack $x [expr {$row + $side * 7.795}] 1 3
            }
        }

        # A single finger keeps the generator's gate contacts at both ends, and its bottom
        # contact gets a pad of the metal1 minimum area.
        if {$fingers == 1} {
            foreach x $top_pads {
                rect m1 [expr {$x - 0.145}] [expr {$row - 7.96}] [expr {$x + 0.145}] [expr {$row - 7.63}]
            }
        }

        # floating dummy poly, 0.075 um (poly.4) off the outer diffusion ends
        foreach side {-1 1} {
            set x [expr {$side * ($centre + $chain_half + 0.15)}]
            rect poly [expr {$x - 0.075}] [expr {$row - 7.63}] [expr {$x + 0.075}] [expr {$row + 7.63}]
        }
        bank_ring psd psc -$ring_x [expr {$row - $ring_y}] $ring_x [expr {$row + $ring_y}]
    }

    # SUBSTRATE TIES BETWEEN SWITCH RINGS
    rect m1 -$half_width 39.7 $half_width 40.5
    rect m1 -$ring_x 39.0 $ring_x 41.1
    rect m1 -$ring_x 58.0 $ring_x 59.7

    # BIAS RESISTORS
    set resistor_row [expr {[dict get $rows 0] - 8.58}]
    bank_place $resistors xra -6.2 $resistor_row
    bank_place $resistors xrb 6.2 $resistor_row
    foreach {bit row} $rows {
        foreach side {-1 1} {
            set x [expr {$side * [dict get $resistor_x $bit]}]
            set end [expr {$row - $side * $strap}]
            set contact [expr {$resistor_row - 16.0}]
            via $x $contact 1
            rect m2 [expr {$x - 0.15}] [expr {min($contact, $end)}] [expr {$x + 0.15}] [expr {max($contact, $end)}]
            via $x $end 2
            set line [dict get $codeb_y $bit]
            rect m1 [expr {$x - 0.13}] [expr {$resistor_row + 15.0}] [expr {$x + 0.13}] [expr {$line + 0.16}]
            via $x $line 1
        }
    }

    # INVERTERS
    set n_y 82.9
    set p_y 84.8
    set vmid_y 85.6
    rect nwell -4.3 [expr {$p_y - 0.82}] 4.3 87.0
    rect nsd -4.0 86.0 4.0 86.41
    rect li -4.0 86.0 4.0 86.41
    rect m1 -4.0 86.0 4.0 86.41
    rect nsc -3.88 86.12 3.88 86.29
    rect viali -3.88 86.12 3.88 86.29
    rect via1 -3.8 86.075 3.8 86.335
    foreach bit {0 1 2} {
        set x [dict get $inverter_x $bit]
        bank_place $inverter_n xmin$bit $x $n_y
        bank_place $inverter_p xmip$bit $x $p_y
        rect poly [expr {$x - 0.25}] [expr {$n_y + 0.45}] [expr {$x + 0.25}] [expr {$p_y - 0.72}]
        rect m1 [expr {$x - 0.16}] [expr {$n_y + 0.25}] [expr {$x + 0.16}] [expr {$n_y + 0.57}]
        bank_stack $x [expr {$n_y + 0.41}] 1 3
        set line [dict get $code_y $bit]
        rect m3 [expr {$x - 0.15}] $line [expr {$x + 0.15}] [expr {$n_y + 0.41}]
        via $x $line 2

        # output
        set out [dict get $codeb_y $bit]
        rect m1 [expr {$x - 0.84}] [expr {$n_y - 0.405}] [expr {$x - 0.28}] [expr {$n_y + 0.095}]
        rect m1 [expr {$x - 0.84}] [expr {$p_y - 0.32}] [expr {$x - 0.28}] [expr {$p_y + 0.68}]
        rect m1 [expr {$x - 0.84}] [expr {$out - 0.16}] [expr {$x - 0.61}] [expr {$p_y + 0.68}]
        via [expr {$x - 0.725}] $out 1

        # supplies
        # The PMOS source stops short of the n-tap strip and goes up to the
        # VMID line, so the well stays on VDD.
        rect m1 [expr {$x + 0.28}] 76.6 [expr {$x + 0.51}] [expr {$n_y - 0.405}]
        rect m1 [expr {$x + 0.28}] [expr {$p_y + 0.68}] [expr {$x + 0.51}] 85.85
        via [expr {$x + 0.395}] $vmid_y 1
    }
    rect m2 -$half_width [expr {$vmid_y - 0.15}] 3.8 [expr {$vmid_y + 0.15}]

    # CODE AND CODEB LINES
    foreach bit {0 1 2} {
        set y [dict get $codeb_y $bit]
        rect m2 -7.2 [expr {$y - 0.16}] 7.2 [expr {$y + 0.16}]
        set y [dict get $code_y $bit]
        set taps [dict get $code_x $bit]
        # Run the full width, so that the N spine crosses the same lines as the P spine.
        rect m2 -$half_width [expr {$y - 0.185}] $half_width [expr {$y + 0.185}]
        foreach x $taps {
            set row [dict get $rows $bit]
            set start [expr {$bit == 0 ? $row + 7.795 : $row - 7.795}]
            rect m3 [expr {$x - 0.15}] $start [expr {$x + 0.15}] $y
            via $x $y 2
        }
    }

    # PINS
    set pin_left [expr {-$half_width}]
    set pin_right [expr {-$half_width + 1.0}]
    port_pin VDD 1 m2 $pin_left 86.0 $pin_right 86.6
    port_pin VSS 2 m1 $pin_left 0 $pin_right 1.0
    port_pin P 3 m4 -$spine_out 0 -$spine_in 1.0
    port_pin N 4 m4 $spine_in 0 $spine_out 1.0
    port_pin VTUNE 5 m2 $pin_left 1.5 $pin_right 2.3
    foreach bit {0 1 2} {
        set y [dict get $code_y $bit]
        port_pin CODE$bit [expr {6 + $bit}] m2 $pin_left [expr {$y - 0.185}] $pin_right [expr {$y + 0.185}]
    }
    port_pin VMID 9 m2 $pin_left 85.45 $pin_right 85.75
    port_pin P 3 m4 -$spine_out [expr {$height - 1.0}] -$spine_in $height
    port_pin N 4 m4 $spine_in [expr {$height - 1.0}] $spine_out $height

    select clear
    box values 0 0 0 0
}

proc coupling_square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc coupling_via1 {x y} {
    coupling_square m1 $x $y 0.5
    coupling_square m2 $x $y 0.5
    coupling_square via1 $x $y 0.26
}

proc coupling_track {x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect m1 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc coupling_head {x y pitch width} {
    set half [expr {$width / 2.0 - 0.5}]
    foreach side {-1 1} {
        set center [expr {$x + $side * $pitch / 2.0}]
        rect m1 [expr {$center - $half - 0.1}] [expr {$y - 0.4}] \
            [expr {$center + $half + 0.1}] [expr {$y + 0.4}]
        rect via1 [expr {$center - $half}] [expr {$y - 0.3}] \
            [expr {$center + $half}] [expr {$y + 0.3}]
    }
    set half [expr {($pitch + $width) / 2.0 - 0.4}]
    rect m2 [expr {$x - $half}] [expr {$y - 0.4}] [expr {$x + $half}] [expr {$y + 0.4}]
}

proc coupling_device {generator name params} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$params
    set cell [instance list celldef $name]
    select cell $name
    delete
    return $cell
}

proc coupling_place {cell orient x y name} {
    set x [format %.3f [expr {round($x / 0.005) * 0.005}]]
    set y [format %.3f [expr {round($y / 0.005) * 0.005}]]
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc draw_coupling {} {
    # DEVICE SIZES
    set cap_side 20.0       ;# Cc, square MIM
    set rs_width 5.73       ;# each of the two parallel halves
    set rs_length 7.9
    set rb_length 19.0

    # WIDTHS
    set wire 0.4            ;# body wires and crossing tracks
    set bus 0.6             ;# VBN, VBP buses and straps
    set ring 0.6            ;# VSS tap ring
    set tank 2.0
    set clearance 2.4       ;# body wire to MIM outline

    # GENERATOR OUTLINES
    set mim_half [expr {$cap_side / 2.0 + 0.93}]
    set mim_height [expr {$cap_side + 0.4}]
    set plate_edge [expr {$cap_side / 2.0 + 0.535}]
    set mim_pitch [expr {$cap_side + 1.34}]
    set rs_pitch [expr {$rs_width + 0.48}]     ;# halves of one Rs
    set rs_span [expr {($rs_pitch + $rs_width) / 2.0}]
    set rs_head [expr {$rs_length / 2.0 + 1.0}]
    set rs_end [expr {$rs_length / 2.0 + 2.08}]
    set rb_span [expr {$rb_length + 2.0}]

    # Start from an empty cell, because load reads any coupling.mag on the path.
    load coupling -silent
    edit
    box -2000um -2000um 2000um 2000um
    select area
    delete
    box values 0 0 0 0

    # DEVICE CELLS
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $cap_side
    dict set params l $cap_side
    set mim [coupling_device sky130_fd_pr__cap_mim_m3_1 coupling_mim $params]
    set params [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
    dict set params w $rs_width
    dict set params l $rs_length
    dict set params nx 2
    dict set params guard 0
    set rs_cell [coupling_device sky130_fd_pr__res_high_po_5p73 coupling_rs $params]
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l $rb_length
    dict set params guard 0
    set rb_cell [coupling_device sky130_fd_pr__res_high_po_0p35 coupling_rb $params]

    # COLUMN POSITIONS
    # Left half from the vertical centre line outwards. Each column has its
    # Rs with the wire going up on one side and the wire going down on the
    # other. The right half mirrors the devices, but its up and down wires
    # are swapped, so the row region is symmetric under a half turn, which
    # maps every I-core body net onto its Q-core counterpart.
    # The wire between an Rs and its MIM pair runs beside one row only and
    # loads that tank alone, so it is kept well clear of the MIM to hold the
    # IP/QP and IN/QN difference to about 0.3 fF.
    set pass [expr {$rs_span + 0.7}]
    set up(1) -3.0
    set rs(1) [expr {$up(1) - $pass}]
    set down(1) [expr {$rs(1) - $pass}]
    set mim_x(1) [expr {$down(1) - $clearance - $mim_half}]
    set mim_x(0) [expr {$mim_x(1) - $mim_pitch}]
    set down(0) [expr {$mim_x(0) - $mim_half - $clearance}]
    set rs(0) [expr {$down(0) - $pass}]
    set up(0) [expr {$rs(0) - $pass}]

    # Body pins are placed at fixed positions, independent of the Rs columns,
    # to line up with the cores above and below. Rb heads reach from the pin
    # towards the tank, which runs in the gap between them.
    set pin(0) -51.25
    set pin(1) -2.0
    set tank_x [expr {($pin(0) + $pin(1)) / 2.0}]
    set rb_reach [expr {$rb_span + 1.08}]
    if {$pin(1) - $pin(0) - 2.0 * $rb_reach < $tank + 2.0} {
        error "coupling: Rb heads leave no room for the tank wire"
    }
    if {$pin(0) < $up(0) + 1.0} {
        error "coupling: outer body pin is off its column"
    }
    if {abs($tank_x - ($mim_x(0) + $mim_x(1)) / 2.0) > $mim_pitch - $tank} {
        error "coupling: tank gap is off the MIM pair"
    }
    foreach c {0 1} {
        set m [expr {3 - $c}]
        foreach name {mim_x rs pin} {
            set ${name}($m) [expr {-[set ${name}($c)]}]
        }
        set up($m) [expr {-$down($c)}]
        set down($m) [expr {-$up($c)}]
    }
    array set facing {0 -1 1 1 2 -1 3 1}
    array set flip {0 0 1 h 2 0 3 h}
    set strap_n [expr {1.4 - $up(0)}]
    set strap_p [expr {$strap_n + 1.0}]
    set edge_x [expr {$strap_p + 1.5}]

    array set rb_dir {0 1 1 -1 2 1 3 -1}

    # HEIGHTS
    # The bottom plates keep 1.2 um (capm.2b) from the VSS strip on the axis.
    # Only 0.6 um is left between a row and its crossing block, which holds
    # the cell edge at 31.6 um where the core links expect it.
    set shield 0.4          ;# VSS strip between the rows
    set plate_inner [expr {$shield / 2.0 + 1.2}]
    set rs_y [expr {0.6 + $rs_end}]
    set body_y [expr {$rs_y - $rs_head}]
    set k_y [expr {$rs_y + $rs_head}]
    set mim_y [expr {$plate_inner + $mim_height / 2.0}]
    set plate_top [expr {$plate_inner + $mim_height}]
    set row_top [expr {max($plate_top, $rs_y + $rs_end)}]
    set block_y [expr {$row_top + 0.6}]
    set block_top [expr {$block_y + 4.0}]
    set vbp_y [expr {$block_top + 1.0}]
    set vbn_y [expr {$vbp_y + 1.0}]
    set rb_y [expr {$vbn_y + 1.3}]
    set edge_y [expr {$rb_y + 1.3 + $ring}]

    # NETLIST NAMES
    # Instance numbers follow the schematic, per row and column.
    array set branch {top,0 6 top,1 7 top,2 5 top,3 4 bottom,0 0 bottom,1 1 bottom,2 3 bottom,3 2}
    array set rb_branch {top,0 0 top,1 1 top,2 3 top,3 2 bottom,0 4 bottom,1 5 bottom,2 7 bottom,3 6}
    array set pin_name {top,0 BNIP top,1 BPIP top,2 BPIN top,3 BNIN bottom,0 BNQP bottom,1 BPQP bottom,2 BPQN bottom,3 BNQN}
    array set rb_bias {0 n 1 p 2 p 3 n}

    # MIM ROWS AND RS
    foreach row {top bottom} s {1 -1} {
        foreach c {0 1 2 3} {
            set index $branch($row,$c)
            coupling_place $mim $flip($c) $mim_x($c) [expr {$s * $mim_y}] xcc$index
            coupling_place $rs_cell 0 $rs($c) [expr {$s * $rs_y}] xrs$index

            # top plate to the far Rs head
            set y [expr {$s * $k_y}]
            coupling_head $rs($c) $y $rs_pitch $rs_width
            coupling_square via2 $rs($c) $y 0.28
            coupling_square m3 $rs($c) $y 0.6
            coupling_square via3 $rs($c) $y 0.32
            set plate [expr {$mim_x($c) + $facing($c) * ($plate_edge - 0.6)}]
            set tab [expr {$s * min($k_y, $mim_y + $cap_side / 2.0 - 0.7)}]
            rect m4 [expr {$rs($c) + $facing($c) * 0.3}] [expr {$tab - 0.4}] \
                $plate [expr {$tab + 0.4}]
            rect m4 [expr {$rs($c) - 0.3}] [expr {min($y, $tab) - 0.4}] \
                [expr {$rs($c) + 0.3}] [expr {max($y, $tab) + 0.4}]

            # near Rs head to its body wire
            set y [expr {$s * $body_y}]
            set target [expr {$s > 0 ? $down($c) : $up($c)}]
            coupling_head $rs($c) $y $rs_pitch $rs_width
            rect m2 $rs($c) [expr {$y - $wire / 2.0}] $target [expr {$y + $wire / 2.0}]
        }
    }

    # BODY WIRES
    foreach c {0 1 2 3} {
        rect m2 [expr {$up($c) - $wire / 2.0}] [expr {-$body_y - $wire / 2.0}] \
            [expr {$up($c) + $wire / 2.0}] $block_top
        rect m2 [expr {$down($c) - $wire / 2.0}] [expr {$body_y + $wire / 2.0}] \
            [expr {$down($c) + $wire / 2.0}] [expr {-$block_top}]
        foreach s {1 -1} {
            rect m2 [expr {$pin($c) - $wire / 2.0}] [expr {$s * $block_y}] \
                [expr {$pin($c) + $wire / 2.0}] [expr {$s * $edge_y}]
        }
    }

    # CROSSING AND DUMMY
    # Both blocks have the same shapes, turned by half a turn. Below the
    # bottom row the vias swap the Q bodies to the far half. Above the top row
    # they keep every I body in its own half and leave the rest of its track as
    # a dead-end stub that crosses the other wires as the real tracks do.
    # The P tracks run between the two long N tracks to keep those apart.
    foreach c {0 1 2 3} {
        set far [expr {3 - $c}]
        set y [expr {-($block_y + 0.5 + $c)}]
        coupling_track $down($c) $pin($far) $y $wire
        coupling_via1 $down($c) $y
        coupling_via1 $pin($far) $y

        set y [expr {$block_y + 0.5 + $far}]
        coupling_track $up($c) $pin($far) $y $wire
        coupling_via1 $up($c) $y
        coupling_via1 $pin($c) $y
    }

    # BIAS BUSES
    foreach s {1 -1} {
        foreach strap [list $strap_n $strap_p] y [list $vbn_y $vbp_y] {
            set y [expr {$s * $y}]
            rect m1 [expr {-$strap - $bus / 2.0}] [expr {$y - $bus / 2.0}] \
                [expr {$strap + $bus / 2.0}] [expr {$y + $bus / 2.0}]
            coupling_via1 $strap $y
            coupling_via1 [expr {-$strap}] $y
        }
    }
    foreach side {1 -1} {
        foreach strap [list $strap_n $strap_p] y [list $vbn_y $vbp_y] {
            set x [expr {$side * $strap}]
            rect m2 [expr {$x - $bus / 2.0}] [expr {-$y - $bus / 2.0}] \
                [expr {$x + $bus / 2.0}] [expr {$y + $bus / 2.0}]
        }
    }

    # RB
    foreach row {top bottom} s {1 -1} {
        set y [expr {$s * $rb_y}]
        foreach c {0 1 2 3} {
            set near $pin($c)
            set far [expr {$near + $rb_dir($c) * $rb_span}]
            coupling_place $rb_cell 90 [expr {($near + $far) / 2.0}] $y xrb$rb_branch($row,$c)
            foreach x [list $near $far] {
                rect m1 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
            }
            coupling_via1 $near $y
            if {$rb_bias($c) eq "n"} {
                rect m1 [expr {$far - $wire / 2.0}] $y [expr {$far + $wire / 2.0}] [expr {$s * $vbn_y}]
            } else {
                set bus_y [expr {$s * $vbp_y}]
                coupling_via1 $far $y
                rect m2 [expr {$far - $wire / 2.0}] $y [expr {$far + $wire / 2.0}] $bus_y
                coupling_via1 $far $bus_y
            }
        }
    }

    # TANK WIRES
    foreach s {1 -1} {
        foreach x [list $tank_x [expr {-$tank_x}]] {
            rect m3 [expr {$x - $tank / 2.0}] [expr {$s * ($plate_top - 0.5)}] \
                [expr {$x + $tank / 2.0}] [expr {$s * $edge_y}]
        }
    }

    # VSS RING
    set inner_x [expr {$edge_x - $ring}]
    set inner_y [expr {$edge_y - $ring}]
    set middle_x [expr {$edge_x - $ring / 2.0}]
    set middle_y [expr {$edge_y - $ring / 2.0}]
    foreach s {1 -1} {
        set sides [list \
            [list -$edge_x [expr {$s * $inner_y}] $edge_x [expr {$s * $edge_y}]] \
            [list [expr {$s * $inner_x}] -$edge_y [expr {$s * $edge_x}] $edge_y]]
        set cuts [list \
            [list [expr {-$middle_x}] [expr {$s * $middle_y - 0.085}] $middle_x [expr {$s * $middle_y + 0.085}]] \
            [list [expr {$s * $middle_x - 0.085}] [expr {-$middle_y}] [expr {$s * $middle_x + 0.085}] $middle_y]]
        foreach shape $sides cut $cuts {
            foreach layer {psd li m1} {
                rect $layer {*}$shape
            }
            rect psc {*}$cut
            rect mcon {*}$cut
        }
    }

    # AXIS SHIELD
    # The I and Q tank bottom plates face each other across the axis. The
    # strip lies in their own metal3 plane, because one on metal4 leaves the
    # plate-to-plate coupling almost untouched.
    rect m3 -$middle_x [expr {-$shield / 2.0}] $middle_x [expr {$shield / 2.0}]
    foreach side {-1 1} {
        set x [expr {$side * $middle_x}]
        coupling_via1 $x 0
        coupling_square m2 $x 0 0.6
        coupling_square via2 $x 0 0.28
        coupling_square m3 $x 0 0.6
    }

    # PINS
    set port 1
    foreach name {IP IN QP QN} x [list $tank_x [expr {-$tank_x}] $tank_x [expr {-$tank_x}]] \
        s {1 1 -1 -1} {
        port_pin $name $port m3 [expr {$x - $tank / 2.0}] [expr {$s * ($edge_y - 1.0)}] \
            [expr {$x + $tank / 2.0}] [expr {$s * $edge_y}]
        incr port
    }
    foreach row {top bottom} s {1 -1} {
        foreach c {0 1 2 3} {
            port_pin $pin_name($row,$c) $port m2 [expr {$pin($c) - $wire / 2.0}] \
                [expr {$s * ($edge_y - 1.0)}] [expr {$pin($c) + $wire / 2.0}] [expr {$s * $edge_y}]
            incr port
        }
    }
    foreach side {-1 1} {
        set edge [expr {$side * $edge_x}]
        foreach name {VBN VBP} strap [list $strap_n $strap_p] y {1.5 -1.5} number [list $port [expr {$port + 1}]] {
            set x [expr {$side * $strap}]
            coupling_square via2 $x $y 0.28
            port_pin $name $number m3 $edge [expr {$y - 0.3}] [expr {$x - $side * 0.3}] [expr {$y + 0.3}]
        }
        port_pin VSS [expr {$port + 2}] m1 $edge -0.3 [expr {$edge - $side * $ring}] 0.3
    }

    select clear
    box values 0 0 0 0
}

# CORE AND TOP LEVEL

# Via array filling a rectangle, from metal "from" up to metal "to"
proc qvco_stack {x1 y1 x2 y2 from to} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    for {set level $from} {$level < $to} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
        rect m[expr {$level + 1}] $x1 $y1 $x2 $y2
        rect via$level [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

proc qvco_pin {name layer x1 y1 x2 y2} {
    set order {VDD VSS IP IN QP QN TAILI TAILQ VBN VBP VTUNE CODE0 CODE1 CODE2 EN
               BNIP BNIN BPIP BPIN BNQP BNQN BPQP BPQN VMID}
    port_pin $name [expr {[lsearch -exact $order $name] + 1}] $layer $x1 $y1 $x2 $y2
}

# Pull-up device with its n-tap ring tied to the source, which runs down on
# metal1 to the VDD bus. Side -1 mirrors the device, so the drain faces left.
proc qvco_pullup {cell name x y side vdd_y} {
    select clear
    set orientation [expr {$side > 0 ? "" : "h"}]
    getcell $cell {*}$orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
    set source [expr {$x - $side * 0.22}]
    rect mcon [expr {$source - 0.085}] [expr {$y - 1.24}] [expr {$source + 0.085}] [expr {$y - 1.07}]
    rect m1 [expr {$source - 0.13}] [expr {$vdd_y - 0.16}] [expr {$source + 0.13}] [expr {$y - 0.68}]
    rect via1 [expr {$source - 0.13}] [expr {$vdd_y - 0.13}] [expr {$source + 0.13}] [expr {$vdd_y + 0.13}]
    via [expr {$x + $side * 0.22}] [expr {$y - 0.18}] 1
}

proc draw_qvco_core {} {
    load qvco_core -silent
    edit
    box values 0 0 0 0

    # FLOORPLAN
    # Core frame: centre line at x = 0, bottom edge (toward the axis) at y = 0.
    set pair_half 23.76
    set pair_top 34.71
    set half_width 31.6
    set jog_low 33.71             ;# tank jogs sit over the two abutting VSS rails
    set jog_high 35.71
    set trunk_in 1.0              ;# pair trunks, from the centre line
    set trunk_out 1.6
    set spine_out 30.95           ;# bank spines
    set vdd_low 22.625
    set vdd_high 24.125
    set vdd_y [expr {($vdd_low + $vdd_high) / 2.0}]
    set tail_low 6.24
    set tail_high 7.44
    set tail_y [expr {($tail_low + $tail_high) / 2.0}]
    set vss_low 15.71
    set vss_high 16.71
    set pull_x 27.68              ;# tank pull-ups, mid strip beside the pair
    set tail_x 25.57              ;# tail pull-up shares the N pull-up well
    set pull_y 28.0
    set gate_y [expr {$pull_y + 0.64}]
    set enable_x 29.28

    # SUBCELLS
    select clear
    getcell lc_pair child 0 0 parent -${pair_half}um 0um
    identify xpair
    select clear
    getcell cap_bank child 0 0 parent 0um ${pair_top}um
    identify xbank
    select clear

    # TANK TO THE BANK
    foreach side {-1 1} {
        rect m4 [expr {$side * $spine_out}] $jog_low [expr {$side * $trunk_in}] $jog_high
        foreach y [list [expr {$pair_top - 0.86}] [expr {$pair_top - 0.46}]] {
            rect via3 [expr {$side * ($trunk_in + 0.14)}] $y [expr {$side * ($trunk_out - 0.14)}] [expr {$y + 0.32}]
        }
    }

    # BUSES TO THE CORE EDGES
    foreach side {-1 1} {
        rect m2 [expr {$side * $pair_half}] $vdd_low [expr {$side * $half_width}] $vdd_high
    }
    rect m1 -$half_width $vss_low -$pair_half $vss_high
    rect m2 $pair_half $tail_low $half_width $tail_high

    # PULL-UPS
    set params [sky130::sky130_fd_pr__pfet_01v8_defaults]
    foreach {key value} {w 1 l 0.15 nf 1 guard 1 topc 1 botc 0} {
        dict set params $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 qvco_scratch {*}$params
    set device [instance list celldef qvco_scratch]
    select cell qvco_scratch
    delete
    qvco_pullup $device xmpup -$pull_x $pull_y 1 $vdd_y
    qvco_pullup $device xmpun $pull_x $pull_y -1 $vdd_y
    qvco_pullup $device xmput $tail_x $pull_y 1 $vdd_y

    # drains to the tank jogs and the tail bus
    foreach side {-1 1} {
        set x [expr {$side * ($pull_x - 0.22)}]
        set low [expr {$jog_low + 0.24}]
        set high [expr {$jog_low + 1.19}]
        rect m2 [expr {$x - 0.185}] [expr {$pull_y - 0.18}] [expr {$x + 0.185}] $low
        via $x $low 2
        rect m3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
        via $x $high 3
    }
    set x [expr {$tail_x + 0.22}]
    via $x [expr {$pull_y - 0.18}] 2
    rect m3 [expr {$x - 0.2}] $tail_y [expr {$x + 0.2}] [expr {$pull_y - 0.18}]
    via $x $tail_y 2

    # ENABLE
    # EN crosses the pair on metal4 right above the VDD bus, which shields it
    # from the devices below.
    rect m4 -$half_width [expr {$vdd_y - 0.25}] [expr {$enable_x + 0.25}] [expr {$vdd_y + 0.25}]
    foreach side {-1 1} {
        set x [expr {$side * $enable_x}]
        via $x $vdd_y 3
        rect m3 [expr {$x - 0.25}] $vdd_y [expr {$x + 0.25}] $gate_y
        via $x $gate_y 2
        via $x $gate_y 1
    }
    rect m1 -$enable_x [expr {$gate_y - 0.115}] -$pull_x [expr {$gate_y + 0.115}]
    rect m1 $tail_x [expr {$gate_y - 0.115}] $enable_x [expr {$gate_y + 0.115}]

    select clear
    box values 0 0 0 0
}

# Wiring between the coupling cell and one core, drawn for the I side (s = 1)
# and mirrored for the Q side (s = -1). Names gives the side's body ports in
# the order BNP BNN BPP BPN.
proc qvco_link {s names core_y} {
    set edge 31.6                 ;# coupling edge
    set tank 2.0
    set wire 0.4
    set stub 0.5                  ;# width of the pair's pins
    set tank_pin 26.625           ;# coupling pins, from the centre line
    set nbody_pin 51.25
    set pbody_pin 2.0
    set trunk_in 1.0              ;# pair pins
    set trunk_out 1.6
    set nbody_from 6.245
    set pbody_from 17.0
    set tank_top [expr {$edge + $tank}]
    set nbody_low [expr {$tank_top + 1.2}]
    set nbody_high [expr {$nbody_low + $wire}]
    set pbody_y [expr {$nbody_high + 0.5}]
    set drop_y [expr {$edge + 0.4}]
    lassign $names port(BNP) port(BNN) port(BPP) port(BPN)

    foreach side {-1 1} nbody {BNP BNN} pbody {BPP BPN} {
        # tank
        rect m3 [expr {$side * ($tank_pin + $tank / 2.0)}] [expr {$s * $edge}] \
            [expr {$side * $trunk_in}] [expr {$s * $tank_top}]
        rect m3 [expr {$side * $trunk_out}] [expr {$s * $tank_top}] \
            [expr {$side * $trunk_in}] [expr {$s * $core_y}]

        # NMOS body on metal3, held 1.2 um off the tank
        set from [expr {$side * $nbody_from}]
        set pin [expr {$side * $nbody_pin}]
        rect m3 [expr {$from - $stub / 2.0}] [expr {$s * $nbody_low}] \
            [expr {$from + $stub / 2.0}] [expr {$s * $core_y}]
        rect m3 [expr {$pin - $side * $wire / 2.0}] [expr {$s * $nbody_low}] \
            [expr {$from + $side * $stub / 2.0}] [expr {$s * $nbody_high}]
        rect m3 [expr {$pin - $wire / 2.0}] [expr {$s * ($edge + 0.2)}] \
            [expr {$pin + $wire / 2.0}] [expr {$s * $nbody_high}]
        rect via2 [expr {$pin - 0.14}] [expr {$s * ($drop_y - 0.14)}] \
            [expr {$pin + 0.14}] [expr {$s * ($drop_y + 0.14)}]
        rect m2 [expr {$pin - $wire / 2.0}] [expr {$s * $edge}] \
            [expr {$pin + $wire / 2.0}] [expr {$s * ($drop_y + 0.2)}]
        qvco_pin $port($nbody) m3 [expr {$pin - $wire / 2.0}] [expr {$s * ($edge + 1.4)}] \
            [expr {$pin + $wire / 2.0}] [expr {$s * ($edge + 2.4)}]

        # PMOS body on metal2, across the NMOS body and the tank
        set from [expr {$side * $pbody_from}]
        set pin [expr {$side * $pbody_pin}]
        rect m3 [expr {$from - $stub / 2.0}] [expr {$s * ($pbody_y - 0.165)}] \
            [expr {$from + $stub / 2.0}] [expr {$s * $core_y}]
        rect via2 [expr {$from - 0.14}] [expr {$s * ($pbody_y - 0.14)}] \
            [expr {$from + 0.14}] [expr {$s * ($pbody_y + 0.14)}]
        rect m2 [expr {$from + $side * $wire / 2.0}] [expr {$s * ($pbody_y - $wire / 2.0)}] \
            [expr {$pin - $side * $wire / 2.0}] [expr {$s * ($pbody_y + $wire / 2.0)}]
        rect m2 [expr {$pin - $wire / 2.0}] [expr {$s * $edge}] \
            [expr {$pin + $wire / 2.0}] [expr {$s * ($pbody_y + $wire / 2.0)}]
        qvco_pin $port($pbody) m2 [expr {$pin - $wire / 2.0}] [expr {$s * ($edge + 2.6)}] \
            [expr {$pin + $wire / 2.0}] [expr {$s * ($edge + 3.6)}]
    }
}

proc draw_qvco {} {
    load qvco -silent
    edit
    box values 0 0 0 0

    # FLOORPLAN
    set core_y 36.4               ;# core bottom edge from the axis
    set coupling_x 81.58          ;# coupling half width
    set core_half 31.6
    set left -93.0
    set pair_top 34.71            ;# bank origin in the core frame

    # CELLS
    select clear
    getcell coupling child 0 0 parent 0 0
    identify xcoupling
    select clear
    getcell qvco_core child 0 0 parent 0 ${core_y}um
    identify xcorei
    select cell xcorei
    lassign [box values] - low - high
    set core_height [expr {($high - $low) * 0.005}]
    # upsidedown flips an instance within its own box, so the Q core is placed
    # on its final box first.
    select clear
    getcell qvco_core child 0 0 parent 0 [format %.3fum [expr {-$core_y - $core_height}]]
    identify xcoreq
    upsidedown
    select clear

    # LINKS TO THE COUPLING CELL
    qvco_link 1 {BNIP BNIN BPIP BPIN} $core_y
    qvco_link -1 {BNQP BNQN BPQP BPQN} $core_y

    # SHARED BUSES
    # Trunks on metal3 pass the coupling cell on the left. Feeds run from the
    # core edge at the core's own pin layer, and the labelled one of each net
    # goes on to the left edge.
    set trunks {VSS -83.2 2.0 VDD -85.6 2.0 VTUNE -87.3 0.6 EN -88.3 0.6
                CODE0 -89.3 0.6 CODE1 -90.3 0.6 CODE2 -91.3 0.6 VMID -92.3 0.6}
    set feeds [list \
        VSS m1 15.71 16.71 1 \
        VDD m2 22.625 24.125 0 \
        EN m4 23.125 23.625 1 \
        VTUNE m2 [expr {$pair_top + 1.5}] [expr {$pair_top + 2.3}] 1 \
        CODE0 m2 [expr {$pair_top + 79.915}] [expr {$pair_top + 80.285}] 1 \
        CODE1 m2 [expr {$pair_top + 80.615}] [expr {$pair_top + 80.985}] 1 \
        CODE2 m2 [expr {$pair_top + 81.315}] [expr {$pair_top + 81.685}] 1 \
        VMID m2 [expr {$pair_top + 85.45}] [expr {$pair_top + 85.75}] 1 \
        VDD m2 [expr {$pair_top + 86.0}] [expr {$pair_top + 86.6}] 1]
    array set level {m1 1 m2 2 m4 4}
    foreach {net x width} $trunks {
        set trunk_x($net) $x
        set trunk_half($net) [expr {$width / 2.0}]
        set reach($net) 0.0
    }
    foreach {net layer low high labelled} $feeds {
        set reach($net) [expr {max($reach($net), $core_y + $high)}]
    }
    foreach {net x width} $trunks {
        rect m3 [expr {$x - $width / 2.0}] -$reach($net) [expr {$x + $width / 2.0}] $reach($net)
    }
    foreach s {1 -1} {
        foreach {net layer low high labelled} $feeds {
            set x $trunk_x($net)
            set half $trunk_half($net)
            set y1 [expr {$s * ($core_y + $low)}]
            set y2 [expr {$s * ($core_y + $high)}]
            set end [expr {$labelled ? $left : $x - $half}]
            rect $layer $end $y1 -$core_half $y2
            if {$high - $low < 0.4} {
                via $x [expr {($y1 + $y2) / 2.0}] 2
            } else {
                qvco_stack [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 \
                    [expr {min($level($layer), 3)}] [expr {max($level($layer), 3)}]
            }
            if {$labelled && $s > 0} {
                qvco_pin $net $layer $left $y1 [expr {$left + 0.5}] $y2
            }
        }
    }

    # VSS to the coupling ring
    rect m1 [expr {$trunk_x(VSS) - $trunk_half(VSS)}] -0.3 -$coupling_x 0.3
    qvco_stack [expr {$trunk_x(VSS) - $trunk_half(VSS)}] -0.3 [expr {$trunk_x(VSS) + $trunk_half(VSS)}] 0.3 1 3

    # TAILS
    foreach s {1 -1} name {TAILI TAILQ} {
        set y1 [expr {$s * ($core_y + 6.24)}]
        set y2 [expr {$s * ($core_y + 7.44)}]
        rect m2 $core_half $y1 $coupling_x $y2
        qvco_pin $name m2 [expr {$coupling_x - 0.5}] $y1 $coupling_x $y2
    }

    # TANK AND BIAS PINS
    set bank_top [expr {$core_y + $core_height}]
    foreach s {1 -1} names {{IP IN} {QP QN}} {
        foreach side {-1 1} name $names {
            qvco_pin $name m4 [expr {$side * 30.95}] [expr {$s * ($bank_top - 1.0)}] \
                [expr {$side * 27.95}] [expr {$s * $bank_top}]
        }
    }
    qvco_pin VBN m3 [expr {$coupling_x - 0.5}] 1.2 $coupling_x 1.8
    qvco_pin VBP m3 [expr {$coupling_x - 0.5}] -1.8 $coupling_x -1.2

    select clear
    box values 0 0 0 0
}

# BUILD
draw_lc_pair
draw_cap_bank
draw_coupling
draw_qvco_core
draw_qvco
catch {cellname delete "(UNNAMED)"}
writeall force
quit -noprompt
