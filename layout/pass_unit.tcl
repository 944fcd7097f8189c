# SIZES from design/sizes.toml, through build/sizes.tcl
source build/sizes.tcl
source layout/primitives.tcl

set width $sizes(pass_unit.width_um)
set length $sizes(pass_unit.length_um)
set fingers $sizes(pass_unit.fingers)

set gds_path build/gds/pass_unit.gds

# LAYOUT
# The device is drawn upright and then laid on its side, so the gate runs
# along the cell and the cell stays lower than one standard-cell row.
proc build {} {
    global width length fingers gds_path

    if {$fingers != 1} {
        error "the pass_unit layout draws one finger, not $fingers"
    }

    file mkdir [file dirname $gds_path]
    load pass_unit -force
    units internal
    snap internal
    box values 0 0 0 0

    # Placed so that the turned cell has its lower left corner at the origin
    set outer 1.01
    set well_margin 0.18
    set tap_width 0.34
    set tap_gap 0.27
    set tap_bottom $well_margin
    set tap_top [expr {$tap_bottom + $tap_width}]
    set edge [expr {$tap_top + $tap_gap}]
    set row_width [expr {2 * $outer + $length}]
    set left [expr {-$well_margin - $row_width}]

    # PFET, source strip on the left and drain strip on the right
    set row [mos_row p $left $edge bottom [list [list $length $width top]] 0.45 $outer]
    set right [lindex $row 3]
    lassign [slot $row 0] source_x low high
    lassign [slot $row 1] drain_x
    lassign [pad $row 0] gate_x gate_y

    # Each strip is contacted over its whole area, because a p+ contact cut
    # is about 585 ohm. The contact ends short of the gate pad for li.3.
    set label_y [expr {$edge - 0.1}]
    foreach x0 [list $left [expr {$right - $outer}]] {
        set x1 [expr {$x0 + $outer}]
        diff_contact p [expr {$x0 + 0.06}] [expr {$low + 0.06}] [expr {$x1 - 0.06}] [expr {$high - 0.095}]
        # the strip runs on past its contacts so that the port label lands on bare m1
        rect metal1 [expr {$x0 + 0.03}] [expr {$label_y - 0.1}] [expr {$x1 - 0.03}] $high
    }

    # The gate pad alone is under the m1 minimum area
    rect metal1 [expr {$gate_x - 0.115}] [expr {$gate_y - 0.145}] [expr {$gate_x + 0.115}] [expr {$gate_y + 0.3}]

    # N-WELL TAP on VIN, joined to the source strip in li
    foreach layer {nsd locali} {
        rect $layer $left $tap_bottom $right $tap_top
    }
    set tap_y [expr {($tap_bottom + $tap_top) / 2.0}]
    rect nsc [expr {$left + 0.12}] [expr {$tap_y - 0.085}] [expr {$right - 0.12}] [expr {$tap_y + 0.085}]
    rect locali [expr {$source_x - 0.085}] $tap_top [expr {$source_x + 0.085}] $edge
    rect nwell [expr {$left - $well_margin}] 0 [expr {$right + $well_margin}] [expr {$edge + $width + $well_margin}]

    quarter_turn

    # PORTS
    port_label G metal1 {*}[turned $gate_x [expr {$gate_y + 0.1}]]
    port_label VIN metal1 {*}[turned $source_x $label_y]
    port_label VOUT metal1 {*}[turned $drain_x $label_y]

    write_cell $gds_path
}

run_generator build
