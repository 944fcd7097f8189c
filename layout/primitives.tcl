# DRAWING PRIMITIVES
proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
}

proc centered {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc hwire {layer y x0 x1 {width 0.38}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 {width 0.26}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc mcon {x y} {
    centered viali $x $y 0.17 0.17
    centered metal1 $x $y 0.26 0.32
}

# a square cut with its landing pads on the layers below and above
proc cut {layer below above size pad x y} {
    centered $layer $x $y $size $size
    centered $below $x $y $pad $pad
    centered $above $x $y $pad $pad
}

proc via1 {x y} { cut via1 metal1 metal2 0.26 0.36 $x $y }
proc via2 {x y} { cut via2 metal2 metal3 0.28 0.38 $x $y }
proc via3 {x y} { cut via3 metal3 metal4 0.32 0.5 $x $y }

# m1 up to m3 at one point
proc stack13 {x y} {
    via1 $x $y
    via2 $x $y
}

# ring li up to m2 at one point
proc strap {x y} {
    mcon $x $y
    via1 $x $y
}

proc port_label {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name FreeSans 60 0 0 0 c $layer
    port make
}

# DEVICES
# Rows are aligned on one diffusion edge, so the centroids of two input
# devices of unequal width still coincide.
proc diffusion_span {edge align width} {
    if {$align eq "bottom"} {
        return [list $edge [expr {$edge + $width}]]
    }
    return [list [expr {$edge - $width}] $edge]
}

# A row of gates on one diffusion. Each gate is {length width side}, where
# side is top, bottom, tie (poly contact and li only) or none. The row returns
# every diffusion strip {x low high} and every gate contact {x y}.
proc mos_row {kind left edge align gates inner outer} {
    if {$kind eq "n"} {
        lassign {ndiff nfet ndc} diff channel contact
    } else {
        lassign {pdiff pfet pdc} diff channel contact
    }
    set spans {}
    set x [expr {$left + $outer}]
    foreach gate $gates {
        lassign $gate length width
        lappend spans [list $x [expr {$x + $length}] $width]
        set x [expr {$x + $length + $inner}]
    }
    set right [expr {$x - $inner + $outer}]
    set count [llength $gates]

    set slots {}
    for {set i 0} {$i <= $count} {incr i} {
        set widths {}
        if {$i > 0} {
            lassign [lindex $spans [expr {$i - 1}]] - x0 left_width
            lappend widths $left_width
        } else {
            set x0 $left
        }
        if {$i < $count} {
            lassign [lindex $spans $i] x1 - right_width
            lappend widths $right_width
        } else {
            set x1 $right
        }
        set narrow [tcl::mathfunc::min {*}$widths]
        set wide [tcl::mathfunc::max {*}$widths]
        lassign [diffusion_span $edge $align $narrow] low high
        rect $diff $x0 $low $x1 $high
        if {$wide > $narrow} {
            # The step sits 0.1 um off the narrow gate, so the wide gate
            # keeps 0.25 um of diffusion beyond it.
            lassign [diffusion_span $edge $align $wide] wide_low wide_high
            if {$left_width < $right_width} {
                rect $diff [expr {$x0 + 0.1}] $wide_low $x1 $wide_high
            } else {
                rect $diff $x0 $wide_low [expr {$x1 - 0.1}] $wide_high
            }
        }
        if {$i == 0} {
            set xc [expr {$x1 - max(0.165, $outer / 2.0)}]
        } elseif {$i == $count} {
            set xc [expr {$x0 + max(0.165, $outer / 2.0)}]
        } else {
            set xc [expr {($x0 + $x1) / 2.0}]
        }
        set c0 [expr {$low + 0.06}]
        set c1 [expr {$high - 0.06}]
        rect $contact [expr {$xc - 0.085}] $c0 [expr {$xc + 0.085}] $c1
        rect locali [expr {$xc - 0.085}] [expr {$c0 - 0.08}] [expr {$xc + 0.085}] [expr {$c1 + 0.08}]
        rect viali [expr {$xc - 0.085}] $c0 [expr {$xc + 0.085}] $c1
        rect metal1 [expr {$xc - 0.115}] $low [expr {$xc + 0.115}] $high
        lappend slots [list $xc $low $high]
    }

    set pads {}
    foreach gate $gates span $spans {
        lassign $gate length width side
        lassign $span x0 x1
        set xc [expr {($x0 + $x1) / 2.0}]
        lassign [diffusion_span $edge $align $width] low high
        rect $channel $x0 $low $x1 $high
        set top_end [expr {$side eq "top" || ($side eq "tie" && $align eq "bottom")}]
        set bottom_end [expr {$side eq "bottom" || ($side eq "tie" && $align eq "top")}]
        # A p poly contact stays 0.235 um from pdiff (licon.9 with psdm.5a).
        set neck [expr {$kind eq "p" ? 0.155 : 0.11}]
        if {$top_end} {
            rect poly $x0 $high $x1 [expr {$high + $neck}]
            set pad [expr {$high + $neck + 0.165}]
        } else {
            rect poly $x0 $high $x1 [expr {$high + 0.13}]
        }
        if {$bottom_end} {
            rect poly $x0 [expr {$low - $neck}] $x1 $low
            set pad [expr {$low - $neck - 0.165}]
        } else {
            rect poly $x0 [expr {$low - 0.13}] $x1 $low
        }
        if {!$top_end && !$bottom_end} {
            lappend pads [list $xc {}]
            continue
        }
        if {$length >= 0.5} {
            set cut_width [expr {$length - 0.3}]
        } else {
            set cut_width 0.17
        }
        centered poly $xc $pad [expr {max($length, $cut_width + 0.16)}] 0.33
        centered pc $xc $pad $cut_width 0.17
        if {$cut_width > 0.17} {
            centered locali $xc $pad [expr {$cut_width + 0.16}] 0.17
        } else {
            centered locali $xc $pad 0.17 0.33
        }
        if {$side ne "tie"} {
            centered viali $xc $pad $cut_width 0.17
            if {$cut_width > 0.17} {
                centered metal1 $xc $pad [expr {$cut_width + 0.12}] 0.23
            } else {
                centered metal1 $xc $pad 0.23 0.29
            }
        }
        lappend pads [list $xc $pad]
    }
    return [list $slots $pads $left $right]
}

# Closed ring of substrate or well tap, contacted and covered by li on all
# four sides, given by its outer edges.
proc tap_ring {kind x0 y0 x1 y1} {
    set w 0.34
    if {$kind eq "p"} {
        lassign {psd psc} tap contact
    } else {
        lassign {nsd nsc} tap contact
        rect nwell [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]
    }
    foreach layer [list $tap locali] {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $w}]
        rect $layer $x0 [expr {$y1 - $w}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $w}] $y1
        rect $layer [expr {$x1 - $w}] $y0 $x1 $y1
    }
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.085}] [expr {$x1 - 0.12}] [expr {$y0 + 0.255}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y1 - 0.255}] [expr {$x1 - 0.12}] [expr {$y1 - 0.085}]
    rect $contact [expr {$x0 + 0.085}] [expr {$y0 + 0.5}] [expr {$x0 + 0.255}] [expr {$y1 - 0.5}]
    rect $contact [expr {$x1 - 0.255}] [expr {$y0 + 0.5}] [expr {$x1 - 0.085}] [expr {$y1 - 0.5}]
}

# One res_xhigh_po_0p69 segment drawn as the kit's generator draws it. Its
# body is 0.16 um shorter than the length that Magic extracts.
proc resistor_segment {x bottom length} {
    set head 2.16
    set body [expr {$length - 0.16}]
    set top [expr {$bottom + 2 * $head + $body}]
    rect xpc [expr {$x - 0.345}] $bottom [expr {$x + 0.345}] [expr {$bottom + $head}]
    rect xres [expr {$x - 0.345}] [expr {$bottom + $head}] [expr {$x + 0.345}] [expr {$top - $head}]
    rect xpc [expr {$x - 0.345}] [expr {$top - $head}] [expr {$x + 0.345}] $top
    rect viali [expr {$x - 0.265}] [expr {$bottom + 0.09}] [expr {$x + 0.265}] [expr {$bottom + $head - 0.085}]
    rect viali [expr {$x - 0.265}] [expr {$top - $head + 0.085}] [expr {$x + 0.265}] [expr {$top - 0.09}]
    rect metal1 [expr {$x - 0.295}] [expr {$bottom + 0.03}] [expr {$x + 0.295}] [expr {$bottom + $head - 0.025}]
    rect metal1 [expr {$x - 0.295}] [expr {$top - $head + 0.025}] [expr {$x + 0.295}] [expr {$top - 0.03}]
    return $top
}

# Series chain of segments joined by m1 at alternate ends
proc resistor_chain {xs bottom length} {
    set top [expr {$bottom + $length + 4.16}]
    set ends [list [list $bottom [expr {$bottom + 2.135}]] [list [expr {$top - 2.135}] $top]]
    foreach x $xs {
        resistor_segment $x $bottom $length
    }
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        if {$i % 2 == 0} {
            lassign [lindex $ends 0] y0 y1
        } else {
            lassign [lindex $ends 1] y0 y1
        }
        rect metal1 [lindex $xs $i] [expr {$y0 + 0.03}] [lindex $xs [expr {$i + 1}]] [expr {$y1 - 0.03}]
    }
    return $top
}

# MIM capacitor after the kit generator's layout, with the top plate on m4
# and the m3 bottom plate starting at x0 y0
proc mim_cap {x0 y0 side} {
    set cx [expr {$x0 + $side / 2.0 + 0.93}]
    set cy [expr {$y0 + $side / 2.0 + 0.2}]
    set half [expr {$side / 2.0}]
    rect metal3 [expr {$cx - $half - 0.93}] [expr {$cy - $half - 0.2}] [expr {$cx + $half + 0.93}] [expr {$cy + $half + 0.2}]
    rect mimcap [expr {$cx - $half - 0.73}] [expr {$cy - $half}] [expr {$cx + $half - 0.73}] [expr {$cy + $half}]
    rect mimcc [expr {$cx - $half - 0.53}] [expr {$cy - $half + 0.2}] [expr {$cx + $half - 0.93}] [expr {$cy + $half - 0.2}]
    rect metal4 [expr {$cx - $half - 0.535}] [expr {$cy - $half + 0.195}] [expr {$cx + $half - 0.925}] [expr {$cy + $half - 0.195}]
    rect via3 [expr {$cx + $half + 0.51}] [expr {$cy - $half - 0.06}] [expr {$cx + $half + 0.83}] [expr {$cy + $half + 0.06}]
    rect metal4 [expr {$cx + $half + 0.43}] [expr {$cy - $half - 0.14}] [expr {$cx + $half + 0.91}] [expr {$cy + $half + 0.14}]
    return [list [expr {$cx - $half - 0.535}] [expr {$cy - $half + 0.195}] [expr {$cx + $half - 0.925}] [expr {$cy + $half - 0.195}]]
}

proc place_cell {name x y {orientation ""}} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    if {$orientation eq ""} {
        return [getcell $name]
    }
    return [getcell $name $orientation]
}

proc slot_x {row index} { lindex [lindex $row 0] $index 0 }
proc slot {row index} { lindex [lindex $row 0] $index }
proc pad {row index} { lindex [lindex $row 1] $index }

# Diffusion contact over an area, with li and m1 over it as mos_row draws its
# own. Magic fills the area with as many cuts as the rules allow.
proc diff_contact {kind x0 y0 x1 y1} {
    set contact [expr {$kind eq "n" ? "ndc" : "pdc"}]
    rect $contact $x0 $y0 $x1 $y1
    rect locali $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]
    rect viali $x0 $y0 $x1 $y1
    rect metal1 [expr {$x0 - 0.03}] [expr {$y0 - 0.06}] [expr {$x1 + 0.03}] [expr {$y1 + 0.06}]
}

# ORIENTATION
# mos_row draws its gates upright. A cell that wants them lying down draws
# upright and then turns every shape a quarter turn clockwise about the
# origin, which takes (x, y) to (y, -x). Labels go on after the turn.
proc quarter_turn {} {
    select top cell
    set area [box values]
    select clear
    box values {*}$area
    select area
    clockwise 90 -origin
    select clear
}

proc turned {x y} {
    return [list $y [expr {-$x}]]
}

# CELL OUTPUT
proc write_cell {gds_path} {
    select top cell
    puts "[cellname list self] bounding box (um): [lmap v [box values] {expr {$v * 0.005}}]"
    file delete -force $gds_path
    gds write $gds_path
    if {![file exists $gds_path]} {
        error "no GDS was written"
    }
}

# A generator runs headless, so any error must end Magic with a non-zero exit
proc run_generator {body} {
    if {[catch $body message]} {
        puts stderr "[file tail [info script]] failed: $message"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}

