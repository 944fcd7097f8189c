# SIZES from design/sizes.toml, through build/sizes.tcl
source build/sizes.tcl
source layout/primitives.tcl

foreach name {pair_length_um vout_finger_width_um vref_finger_width_um tail_length_um
              tail_width_um input_length_um input_width_um nlatch_length_um nlatch_width_um
              platch_length_um platch_width_um reset_length_um reset_width_um
              segment_length_um load_segments tail_segments cap_side_um} {
    set [string map {_um ""} $name] $sizes(comparator.$name)
}
# the rows below hold two fingers of each side, in two rows
if {$sizes(comparator.pair_fingers) != 4} {
    error "the comparator layout draws 4 preamplifier fingers a side, not $sizes(comparator.pair_fingers)"
}

set gds_path build/gds/comparator.gds

# LAYOUT
proc build {} {
    global pair_length vout_finger_width vref_finger_width tail_length tail_width \
        input_length input_width nlatch_length nlatch_width platch_length platch_width \
        reset_length reset_width segment_length load_segments tail_segments cap_side \
        gds_path

    file mkdir [file dirname $gds_path]
    load comparator -force
    units internal
    snap internal
    box values 0 0 0 0

    set L $pair_length
    set row_width [expr {0.62 + 6 * $L + 5 * 0.45}]
    set xl [expr {-$row_width / 2.0}]
    set xr [expr {$row_width / 2.0}]
    set ring_x [expr {$xr + 3.405}]
    set ring_bottom -0.94

    # RESISTOR BANK
    set pitch 1.17
    set ra {}
    set rb {}
    set rt {}
    set first [expr {$xl - 0.2}]
    for {set i 0} {$i < $load_segments} {incr i} {
        lappend ra [expr {$first + $i * $pitch}]
        lappend rb [expr {-$first - $i * $pitch}]
    }
    for {set i 0} {$i < $tail_segments} {incr i} {
        lappend rt [expr {($i - ($tail_segments - 1) / 2.0) * $pitch}]
    }
    set bank_top [resistor_chain $ra 0 $segment_length]
    resistor_chain $rb 0 $segment_length
    resistor_chain $rt 0 $segment_length
    set bank_vin [expr {$bank_top - 0.4}]
    set bank_tail [expr {$bank_top - 1.0}]
    set bank_out [expr {$bank_top - 1.6}]

    # INPUT PAIR
    set wide [expr {max($vout_finger_width, $vref_finger_width)}]
    set g2b [expr {$bank_top + 0.8}]
    set g1b [expr {$g2b + 0.6}]
    set y2 [expr {$g1b + 0.75 + $wide}]
    set y1 [expr {$y2 + 3.9}]
    set g1t [expr {$y1 + $wide + 0.75}]
    set g2t [expr {$g1t + 0.6}]
    set t1 [expr {$y1 - 0.45}]
    set t2 [expr {$y1 - 1.05}]
    set t1b [expr {$y2 + 0.45}]
    set t2b [expr {$y2 + 1.05}]
    set t3b [expr {$y2 + 1.65}]

    # Each row ends in source strips, so the dummies are shorted on ptail and
    # their capacitance stays off the preamplifier's outputs.
    set A [list $L $vout_finger_width top]
    set B [list $L $vref_finger_width top]
    set upper [mos_row n $xl $y1 bottom [list [list $L $vout_finger_width tie] $A $A $B $B [list $L $vref_finger_width tie]] 0.45 0.31]
    set A [list $L $vout_finger_width bottom]
    set B [list $L $vref_finger_width bottom]
    set lower [mos_row n $xl $y2 top [list [list $L $vref_finger_width tie] $B $B $A $A [list $L $vout_finger_width tie]] 0.45 0.31]

    # drain and source strips to their tracks
    set upper_nets {ptail ptail pon ptail pop ptail ptail}
    set lower_nets {ptail ptail pop ptail pon ptail ptail}
    array set upper_track [list pon $t1 ptail $t2 pop $t1]
    array set lower_track [list pop $t1b ptail $t2b pon $t3b]
    foreach net $upper_nets strip [lindex $upper 0] {
        lassign $strip x low high
        set y $upper_track($net)
        vwire metal1 $x [expr {$y - 0.18}] $high 0.23
        via1 $x $y
    }
    foreach net $lower_nets strip [lindex $lower 0] {
        lassign $strip x low high
        set y $lower_track($net)
        vwire metal1 $x $low [expr {$y + 0.18}] 0.23
        via1 $x $y
    }
    set pon_upper_x [slot_x $upper 2]
    set pop_upper_x [slot_x $upper 4]
    set pop_lower_x [slot_x $lower 2]
    set pon_lower_x [slot_x $lower 4]
    hwire metal2 $t1 [expr {$xl - 1.2}] $pon_upper_x
    hwire metal2 $t1 $pop_upper_x [expr {$xr + 1.2}]
    hwire metal2 $t2 [expr {$xl - 0.6}] [expr {$xr + 0.6}]
    hwire metal2 $t1b $pop_lower_x [expr {$xr + 1.2}]
    hwire metal2 $t2b [expr {$xl - 0.6}] [expr {$xr + 0.6}]
    hwire metal2 $t3b [expr {$xl - 1.2}] $pon_lower_x
    foreach {x ya yb} [list [expr {$xl - 1.2}] $t3b $t1 [expr {$xl - 0.6}] $t2b $t2 \
                           [expr {$xr + 0.6}] $t2b $t2 [expr {$xr + 1.2}] $t1b $t1] {
        via1 $x $ya
        via1 $x $yb
        vwire metal1 $x $ya $yb
    }

    # gate tracks, VOUT inner in row 1 and outer in row 2
    foreach index {1 2 3 4} net {VOUT VOUT VREF VREF} {
        lassign [pad $upper $index] x y
        set track [expr {$net eq "VOUT" ? $g1t : $g2t}]
        vwire metal1 $x $y $track
        via1 $x $track
    }
    foreach index {1 2 3 4} net {VREF VREF VOUT VOUT} {
        lassign [pad $lower $index] x y
        set track [expr {$net eq "VREF" ? $g1b : $g2b}]
        vwire metal1 $x $track $y
        via1 $x $track
    }
    set vout_x [expr {$xl - 2.4}]
    set vref_x [expr {$xr + 2.4}]
    hwire metal2 $g1t $vout_x [lindex [pad $upper 2] 0]
    hwire metal2 $g2t [lindex [pad $upper 3] 0] $vref_x
    hwire metal2 $g1b [lindex [pad $lower 1] 0] $vref_x
    hwire metal2 $g2b [expr {$xl - 3.6}] [lindex [pad $lower 4] 0]
    via1 $vout_x $g1t
    via1 $vout_x $g2b
    vwire metal1 $vout_x $g2b $g1t
    via1 $vref_x $g2t
    via1 $vref_x $g1b
    vwire metal1 $vref_x $g1b $g2t

    # dummy gates
    # Signoff's LVS drops a dummy only when its drain, gate and source share a
    # net, so each dummy gate is tied to its own diffusion. With VSS gates the
    # four dummies stay in the extracted netlist and LVS fails.
    foreach row [list $upper $upper $lower $lower] index {0 5 0 5} outer {0 6 0 6} direction {1 1 -1 -1} {
        lassign [pad $row $index] x y
        set half [expr {($pair_length - 0.3 + 0.16) / 2.0}]
        set side [expr {$index == 0 ? -1 : 1}]
        lassign [slot $row $outer] strip_x low high
        set edge [expr {$direction > 0 ? $high : $low}]
        rect locali [expr {$strip_x + $side * 0.085}] [expr {$edge - $direction * 0.1}] \
            [expr {$x + $side * ($half - 0.3)}] [expr {$y + $direction * 0.085}]
    }

    # LATCH NMOS
    set nwide [expr {max($input_width, $nlatch_width)}]
    set yc [expr {$g2t + 0.8}]
    set yn [expr {$yc + 1.1}]
    set ynt [expr {$yn + $nwide}]
    set nlatch_row [list [list $nlatch_length $nlatch_width top] [list $input_length $input_width bottom] \
                        [list $input_length $input_width bottom] [list $nlatch_length $nlatch_width top]]
    set nwidth [expr {5 * 0.65 + 2 * $nlatch_length + 2 * $input_length}]
    set nlatch [mos_row n [expr {-$nwidth / 2.0}] $yn bottom $nlatch_row 0.65 0.65]
    set mt_left [expr {$nwidth / 2.0 + 1.25}]
    set switch [mos_row n $mt_left $yn bottom [list [list $tail_length $tail_width bottom]] 0.75 0.75]

    set y_dd [expr {$ynt + 0.9}]
    set y_tail [expr {$ynt + 1.5}]
    set y_outp [expr {$ynt + 2.1}]
    set y_outn [expr {$ynt + 2.7}]

    # latch gates on pon and pop
    set pon_riser [expr {$xl - 0.9}]
    set pop_riser [expr {$xr + 0.9}]
    lassign [pad $nlatch 1] x y
    vwire metal1 $x $yc $y 0.23
    via1 $x $yc
    hwire metal2 $yc $pon_riser $x
    lassign [pad $nlatch 2] x y
    vwire metal1 $x $yc $y 0.23
    via1 $x $yc
    hwire metal2 $yc $x $pop_riser
    foreach x [list $pon_riser $pop_riser] y [list $t1 $t1b] {
        via2 $x $y
        via2 $x $yc
    }
    vwire metal3 $pon_riser $bank_out $yc 0.34
    vwire metal3 $pop_riser $bank_out $yc 0.34
    via2 $pon_riser $bank_out
    via2 $pop_riser $bank_out
    hwire metal2 $bank_out $pon_riser [lindex $ra 0]
    via1 [lindex $ra 0] $bank_out
    hwire metal2 $bank_out [lindex $rb 0] $pop_riser
    via1 [lindex $rb 0] $bank_out

    # ptail down to the tail resistor
    set tail_riser [expr {$xl - 0.2}]
    via2 $tail_riser $t2
    via2 $tail_riser $bank_tail
    vwire metal3 $tail_riser $bank_tail $t2 0.34
    hwire metal2 $bank_tail $tail_riser [lindex $rt 0]
    via1 [lindex $rt 0] $bank_tail

    # RESET PMOS
    set ring_top_inner [expr {$y_outn + 0.5}]
    set ring_top [expr {$ring_top_inner + 0.34}]
    set nring_bottom [expr {$ring_top + 0.7}]
    set yp [expr {$nring_bottom + 0.34 + 0.45}]
    set ypt [expr {$yp + $reset_width}]
    set reset_gate [list $reset_length $reset_width top]
    set group_width [expr {3 * 0.75 + 2 * $reset_length}]
    set reset_inner [expr {$nwidth / 2.0 + 0.175}]
    set reset_left [mos_row p [expr {-$reset_inner - $group_width}] $yp bottom [list $reset_gate $reset_gate] 0.75 0.75]
    set reset_right [mos_row p $reset_inner $yp bottom [list $reset_gate $reset_gate] 0.75 0.75]

    set y_clk [lindex [pad $reset_left 0] 1]
    set y_poutp [expr {$ypt + 1.5}]
    set y_poutn [expr {$ypt + 2.1}]

    # CROSS-COUPLED PMOS
    set ya [expr {$ypt + 3.0}]
    set pwidth [expr {3 * 0.65 + 2 * $platch_length}]
    set platch [mos_row p [expr {-$pwidth / 2.0}] $ya bottom \
                    [list [list $platch_length $platch_width bottom] [list $platch_length $platch_width bottom]] 0.65 0.65]
    set yat [expr {$ya + $platch_width}]

    # N-P CHANNEL
    # latch strips and gates
    foreach index {0 1 2 3 4} y [list $y_outp $y_dd $y_tail $y_dd $y_outn] {
        lassign [slot $nlatch $index] x low high
        vwire metal1 $x $low [expr {$y + 0.18}] 0.23
        via1 $x $y
    }
    foreach index {0 3} y [list $y_outn $y_outp] {
        lassign [pad $nlatch $index] x pad_y
        vwire metal1 $x $pad_y $y 0.23
        via1 $x $y
    }
    lassign [slot $switch 0] mt_tail_x low high
    vwire metal1 $mt_tail_x $low [expr {$y_tail + 0.18}] 0.23
    via1 $mt_tail_x $y_tail
    # reset strips
    lassign [slot $reset_left 0] left_outp_x low high
    vwire metal1 $left_outp_x [expr {$y_outp - 0.18}] [expr {$y_poutp + 0.18}] 0.23
    via1 $left_outp_x $y_outp
    via1 $left_outp_x $y_poutp
    lassign [slot $reset_left 2] left_din_x low high
    vwire metal1 $left_din_x [expr {$y_dd - 0.18}] $high 0.23
    via1 $left_din_x $y_dd
    lassign [slot $reset_right 0] right_dip_x low high
    vwire metal1 $right_dip_x [expr {$y_dd - 0.18}] $high 0.23
    via1 $right_dip_x $y_dd
    lassign [slot $reset_right 2] right_outn_x low high
    vwire metal1 $right_outn_x [expr {$y_outn - 0.18}] [expr {$y_poutn + 0.18}] 0.23
    via1 $right_outn_x $y_outn
    via1 $right_outn_x $y_poutn

    hwire metal2 $y_dd $left_din_x [slot_x $nlatch 1]
    hwire metal2 $y_dd [slot_x $nlatch 3] $right_dip_x
    hwire metal2 $y_tail [slot_x $nlatch 2] $mt_tail_x
    hwire metal2 $y_outp $left_outp_x [lindex [pad $nlatch 3] 0]
    hwire metal2 $y_outn [lindex [pad $nlatch 0] 0] $right_outn_x

    # P CHANNEL
    # CLK comes down to the switch outside the reset row, clear of the outn
    # strip. The riser and its jog are copied on the left, where they end
    # unconnected, so that outp and pon see the same clock wiring as outn and pop.
    foreach row [list $reset_left $reset_right] {
        foreach index {0 1} {
            lassign [pad $row $index] x y
            via1 $x $y
        }
    }
    set clk_riser [expr {[lindex $reset_right 3] + 0.35}]
    lassign [pad $switch 0] mt_gate_x mt_gate_y
    via1 $mt_gate_x $mt_gate_y
    hwire metal2 $y_clk [expr {-$clk_riser}] $clk_riser
    foreach side {-1 1} {
        set x [expr {$side * $clk_riser}]
        via2 $x $y_clk
        via2 $x $mt_gate_y
        vwire metal3 $x $mt_gate_y $y_clk 0.34
        hwire metal2 $mt_gate_y $x [expr {$side * $mt_gate_x}]
    }

    foreach index {0 2} y [list $y_poutp $y_poutn] {
        lassign [slot $platch $index] x low high
        vwire metal1 $x [expr {$y - 0.18}] $high 0.23
        via1 $x $y
    }
    # PPB gate on outn, PPA gate on outp
    foreach index {0 1} y [list $y_poutn $y_poutp] {
        lassign [pad $platch $index] x pad_y
        vwire metal1 $x $y $pad_y 0.23
        via1 $x $y
    }
    hwire metal2 $y_poutp $left_outp_x [lindex [pad $platch 1] 0]
    hwire metal2 $y_poutn [lindex [pad $platch 0] 0] $right_outn_x

    # N-WELL RING around the PMOS, on VIN
    set nring_x [expr {$reset_inner + $group_width + 0.45 + 0.34}]
    set nring_top [expr {$yat + 0.45 + 0.34}]
    tap_ring n [expr {-$nring_x}] $nring_bottom $nring_x $nring_top

    # P+ RING around the pair, the latch NMOS and the resistors
    tap_ring p [expr {-$ring_x}] $ring_bottom $ring_x $ring_top

    # A tap bar between the pair rows keeps the middle of each row within
    # the 15 um latch-up distance of a substrate tap.
    set mid [expr {($y1 + $y2) / 2.0}]
    foreach layer {psd locali} {
        rect $layer [expr {-$ring_x + 0.1}] [expr {$mid - 0.17}] [expr {$ring_x - 0.1}] [expr {$mid + 0.17}]
    }
    rect psc [expr {-$ring_x + 0.5}] [expr {$mid - 0.085}] [expr {$ring_x - 0.5}] [expr {$mid + 0.085}]

    # VIN
    set vin_x [expr {-$nring_x - 0.75}]
    set vss_x [expr {$nring_x + 0.75}]
    set nring_side [expr {$nring_x - 0.17}]
    foreach row [list $reset_left $reset_right] {
        lassign [slot $row 1] x low high
        via1 $x [expr {($low + $high) / 2.0}]
    }
    set y_rvin [expr {$yp + $reset_width / 2.0}]
    hwire metal2 $y_rvin $vin_x $nring_side
    lassign [slot $platch 1] x low high
    set y_pvin [expr {($low + $high) / 2.0}]
    via1 $x $y_pvin
    hwire metal2 $y_pvin $vin_x $nring_side
    foreach y [list $y_rvin $y_pvin] {
        strap [expr {-$nring_side}] $y
        strap $nring_side $y
        via2 $vin_x $y
    }
    # VIN shield between CLK and the outp channel, which lies nearer the clock
    # than the outn channel does
    set y_shield [expr {($y_clk + $y_poutp) / 2.0}]
    hwire metal2 $y_shield [expr {-$nring_side}] $nring_side
    strap [expr {-$nring_side}] $y_shield
    strap $nring_side $y_shield
    hwire metal2 $bank_vin [expr {min($vin_x, [lindex $ra end])}] [lindex $rb end]
    via1 [lindex $ra end] $bank_vin
    via1 [lindex $rb end] $bank_vin
    via2 $vin_x $bank_vin

    # VSS
    set ring_side_y [expr {$ring_bottom + 0.17}]
    vwire metal1 [lindex $rt end] $ring_side_y 1.0 0.4
    mcon [lindex $rt end] $ring_side_y
    set ring_top_y [expr {$ring_top - 0.17}]
    strap $vss_x $ring_top_y
    via2 $vss_x $ring_top_y

    # STANDARD CELLS, flipped so that VPWR faces the N-well ring
    # The outn buffer and its NAND are mirror images of the outp pair at the
    # other end of the row, and the tap and buf_4 sit between them. Each NAND
    # turns its A input to its buffer and its B input to the middle, so no
    # state net crosses a buffer input, and q and qb lie as close to outp as
    # to outn.
    set ys [expr {$nring_top + 0.35}]
    set cells {buf_1 1.38 v nand2_1 1.38 180 tapvpwrvgnd_1 0.46 v buf_4 2.76 v nand2_1 1.38 v buf_1 1.38 180}
    set row_x [expr {-[tcl::mathop::+ {*}[lmap {name width orientation} $cells {set width}]] / 2.0}]
    set x $row_x
    foreach {name width orientation} $cells {
        place_cell sky130_fd_sc_hd__$name $x $ys $orientation
        set x [expr {$x + $width}]
    }
    set row_end $x
    rect nwell [expr {$row_x - 0.19}] [expr {$nring_top}] [expr {$row_end + 0.19}] [expr {$ys + 1.0}]
    rect metal1 [expr {$vin_x - 0.25}] [expr {$ys - 0.24}] $row_x [expr {$ys + 0.24}]
    stack13 $vin_x $ys
    set ys_top [expr {$ys + 2.72}]
    rect metal1 $row_end [expr {$ys_top - 0.24}] [expr {$vss_x + 0.25}] [expr {$ys_top + 0.24}]
    stack13 $vss_x $ys_top
    vwire metal3 $vin_x $bank_vin $ys 0.4
    vwire metal3 $vss_x $ring_top_y $ys_top 0.4

    # cell pins from the row start, in the flipped row
    set pins {
        outp 0.23 1.53 {}
        sp 1.14 0.85 0.7
        sp 1.615 1.53 0.7
        qb 2.075 1.53 1.3
        q 2.535 1.53 1.9
        q 3.455 1.53 1.9
        DEC 4.835 1.53 0.7
        qb 6.205 1.53 1.3
        q 6.665 1.87 1.9
        sn 7.125 1.53 0.7
        sn 7.6 0.85 0.7
        outn 8.51 1.53 {}
    }
    foreach {net x y track} $pins {
        set x [expr {$row_x + $x}]
        set y [expr {$ys + $y}]
        centered viali $x $y 0.17 0.17
        centered metal1 $x $y 0.23 0.32
        if {$track ne ""} {
            set track [expr {$ys + $track}]
            vwire metal1 $x $y $track 0.23
            if {$net ni {sp sn}} {
                via1 $x $track
            }
            lappend span($net) $x
            set level($net) $track
        }
    }
    foreach net {sp sn qb q} layer {metal1 metal1 metal2 metal2} width {0.23 0.23 0.38 0.38} {
        hwire $layer $level($net) [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)] $width
    }
    foreach net {outp outn} x [list [expr {$row_x + 0.23}] [expr {$row_x + 8.51}]] channel [list $y_poutp $y_poutn] {
        set y [expr {$ys + 1.25}]
        vwire metal1 $x $y [expr {$ys + 1.53}] 0.26
        stack13 $x $y
        via2 $x $channel
        vwire metal3 $x $channel $y 0.34
    }
    # DEC leaves the middle of the row on m3, over the q and qb tracks
    set dec_x [expr {$row_x + 4.835}]
    set dec_y [expr {$ys_top + 0.2}]
    via2 $dec_x $level(DEC)
    vwire metal3 $dec_x $level(DEC) $dec_y 0.34

    # CLOCK SWITCH RETURN
    # The switch source reaches the VSS port on its own m2 and m3 and never
    # touches the P+ ring. Its evaluation current through the ring's li moved
    # the substrate ties unevenly, which gave an input offset at ss.
    set star_y [expr {($ring_top_y + $ys_top) / 2.0}]
    set return_x [expr {$vss_x + 0.9}]
    lassign [slot $switch 1] source_x low high
    set source_y [expr {($low + $high) / 2.0}]
    foreach dy {-0.5 0 0.5} {
        via1 $source_x [expr {$source_y + $dy}]
    }
    rect metal2 [expr {$source_x - 0.18}] [expr {$source_y - 0.68}] [expr {$return_x + 0.3}] [expr {$source_y + 0.68}]
    foreach dy {-0.4 0.2} {
        via2 $return_x [expr {$source_y + $dy}]
    }
    vwire metal3 $return_x [expr {$source_y - 0.68}] [expr {$star_y + 0.5}] 0.6

    # MIM CAPACITOR to the right of the P+ ring
    set mim_x [expr {$ring_x + 1.0}]
    set mim_y [expr {$mid - $cap_side / 2.0 - 0.2}]
    lassign [mim_cap $mim_x $mim_y $cap_side] plate_x0 plate_y0 plate_x1 plate_y1
    stack13 $vref_x $mid
    via3 $vref_x $mid
    hwire metal4 $mid $vref_x [expr {$plate_x0 + 1.0}] 0.6

    # The bottom plate joins VSS only at the port label. On the ring it sat
    # where the latch current returns, and the VREF filter then followed that
    # bounce at every decision, which gave millivolts of offset.
    set plate_top [expr {$mim_y + $cap_side + 0.4}]
    rect metal3 [expr {$vss_x - 0.2}] [expr {$star_y - 0.5}] [expr {$mim_x + 2.0}] [expr {$star_y + 0.5}]
    rect metal3 $mim_x [expr {$plate_top - 0.1}] [expr {$mim_x + 2.0}] [expr {$star_y + 0.5}]

    # PORTS
    port_label CLK metal2 0 $y_clk
    port_label VOUT metal2 [expr {$xl - 3.5}] $g2b
    port_label VREF metal4 [expr {$ring_x + 0.5}] $mid
    port_label DEC metal3 $dec_x $dec_y
    port_label VIN metal3 $vin_x [expr {($y_rvin + $bank_vin) / 2.0}]
    port_label VSS metal3 $vss_x $star_y

    write_cell $gds_path
}

run_generator build
