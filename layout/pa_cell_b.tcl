load pa_cell_b -silent
snap internal

# Straps are sized by the kit's DC current density limits (sg13g2_tech.lef: Metal1 1 mA/um,
# Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, Via1 to Via4 0.4 mA,
# TopVia1 1.4 mA, TopVia2 10 mA a cut), taken as the 105 C figures. The cell's 0.1 W raises its
# junction only a few degrees over the 85 C ambient. The kit gives no RMS rule, so the RMS
# current is held to the same figures. Currents were measured at tt, 3.3 V, IP1dB + 3 dB:
# 147 mA peak, 35.5 mA average and 56.6 mA RMS a side, 4.4 mA average and 7.1 mA RMS a column
# (0.89 mA RMS a finger), and 33 mA peak (23 mA RMS) into the input gates of a side. With V2 on
# its follower tap a column's sources carry 7.4 mA RMS.

# DIMENSIONS
set pitch 8.5             ;# column pitch, room for two gate straps between columns
set width 6.94            ;# one 8-finger 80 um device
set columns 18            ;# 16 pairs and a dummy at each end
set x0 58.0
set xc [expr {$x0 + (($columns - 1) * $pitch + $width) / 2.0}]
set cell_width [expr {2.0 * $xc}]
set cell_height 70.5

set yi 13.4               ;# input devices
set yc [expr {$yi + 11.4}]    ;# cascodes, ThickGateOx 0.86 apart (TGO.e)

# A B B A, then mirrored, so that the mirror image of a P column is an N column
set order {D P N N P P N N P N P P N N P P N D}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paints a shape and its mirror image about the cell's vertical axis.
proc pair {layer x1 y1 x2 y2} {
    global xc
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2.0 * $xc - $x2}] $y1 [expr {2.0 * $xc - $x1}] $y2
}

proc column {index} {
    global x0 pitch
    return [expr {$x0 + $index * $pitch}]
}

# Tracks of the two sides swap heights at the axis, so that each side reaches four columns on
# either track and the two sides' wiring is a mirror image.
proc level {index upper lower} {
    global columns order
    set left [expr {$index < $columns / 2}]
    set p [expr {[lindex $order $index] eq "P"}]
    return [expr {$left == $p ? $upper : $lower}]
}

# Source and drain stripe k of a device at x (Metal2 from the generator)
proc stripe {x k} {
    return [list [expr {$x + 0.05 + 0.83 * $k}] [expr {$x + 0.25 + 0.83 * $k}]]
}

# Gates contacted at both ends, as the kit's card (ngcon 2) assumes. The source and drain vias
# are centred and stop short of both gate bars, which a full stripe would pass within 0.15 um
# of (M2.b).
proc place {x y name} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_hv_nmos $name w 10 l 0.45 nf 8 topc 1 botc 1 conn_gates 1 guard 0 \
        viasrc 90 viadrn 90
}

# Gate bars of a device joined by a 0.45 um Metal2 strap beyond each outer stripe, so that the
# far bar is fed from both device edges (0.73 mA RMS a strap)
proc gate_straps {x y} {
    foreach left [list [expr {$x - 0.64}] [expr {$x + 7.13}]] {
        rect m2 $left [expr {$y + 0.005}] [expr {$left + 0.45}] [expr {$y + 10.735}]
    }
    rect m2 [expr {$x - 0.64}] [expr {$y + 0.005}] [expr {$x + 7.58}] [expr {$y + 0.295}]
    rect m2 [expr {$x - 0.64}] [expr {$y + 10.445}] [expr {$x + 7.58}] [expr {$y + 10.735}]
}

# DEVICE ROW
for {set i 0} {$i < $columns} {incr i} {
    set x [column $i]
    set side [lindex $order $i]
    place $x $yi input$i
    place $x $yc cascode$i
    if {$side eq "D"} {
        # Dummy: gate, source and drain joined on Metal2 and taken to VSS below
        rect m2 $x $yi [expr {$x + $width}] [expr {$yc + 10.735}]
        rect via2 [expr {$x + 0.3}] [expr {$yi + 1.0}] [expr {$x + $width - 0.3}] [expr {$yi + 4.9}]
        continue
    }
    gate_straps $x $yi
    gate_straps $x $yc

    # Inner stripes, two fingers each (1.77 mA RMS). The via rows cover half a stripe, so a
    # stripe carries at most 0.97 mA along its length. The input stripes are widened to 0.56 um
    # of Metal2 over their full length (1.42 mA with the 0.3 um Metal1). The cascode stripes are
    # widened to 0.4 um (1.1 mA) only where they carry more than the 0.7 mA of the kit's 0.2 um
    # Metal2 and 0.3 um Metal1, that is over the 1.5 um to 1.7 um next to their via rows.
    # Full-length widening left drain and mid-node stripes 0.27 um apart and fed the drain back
    # to the cascode source. The outer stripes carry one finger.
    for {set k 1} {$k < 8} {incr k} {
        set centre [expr {$x + 0.15 + 0.83 * $k}]
        rect m2 [expr {$centre - 0.28}] [expr {$yi + 0.9}] [expr {$centre + 0.28}] [expr {$yi + 9.84}]
        if {$k % 2} {
            rect m2 [expr {$centre - 0.2}] [expr {$yc + 4.2}] [expr {$centre + 0.2}] [expr {$yc + 5.7}]
        } else {
            rect m2 [expr {$centre - 0.2}] [expr {$yc + 4.8}] [expr {$centre + 0.2}] [expr {$yc + 6.5}]
        }
    }

    # Drains on the inner stripes, as the schematic's junction areas assume. The mid node joins
    # the input's inner stripes to the cascode's outer ones on a 6.94 um Metal3 plate (7.1 mA
    # RMS, 13.9 mA), ten Via2 cuts a stripe (4 mA). Each cascode drain stripe rises on its own
    # 0.56 um Metal3 pad, ten Via2 and ten Via3 cuts (4 mA for 1.77 mA), to the Metal4 riser.
    # A Metal3 drain plate would lie over the mid-node stripes.
    foreach k {1 3 5 7} {
        lassign [stripe $x $k] left right
        rect via2 $left [expr {$yi + 5.6}] $right [expr {$yi + 9.7}]
        rect via2 $left [expr {$yc + 5.6}] $right [expr {$yc + 9.7}]
    }
    foreach k {0 2 4 6 8} {
        lassign [stripe $x $k] left right
        rect via2 $left [expr {$yi + 1.0}] $right [expr {$yi + 4.9}]
        rect via2 $left [expr {$yc + 1.0}] $right [expr {$yc + 4.9}]
    }
    rect m3 $x [expr {$yi + 5.5}] [expr {$x + $width}] [expr {$yc + 5.0}]
    foreach k {1 3 5 7} {
        set centre [expr {$x + 0.15 + 0.83 * $k}]
        rect m3 [expr {$centre - 0.28}] [expr {$yc + 5.5}] [expr {$centre + 0.28}] [expr {$yc + 10.0}]
        rect via3 [expr {$centre - 0.18}] [expr {$yc + 5.6}] [expr {$centre + 0.18}] [expr {$yc + 9.7}]
    }
}

# VSS
# Sources of both sides, 71 mA average and at most 113 mA RMS. A Metal3 strip and Metal4 and
# Metal5 plates collect them, and a 9.4 um TopMetal1 plate (141 mA) carries them along the row.
set row_left $x0
set row_right [expr {[column [expr {$columns - 1}]] + $width}]
rect m3 $row_left [expr {$yi + 0.9}] $row_right [expr {$yi + 5.0}]
rect m4 $row_left [expr {$yi + 0.9}] $row_right [expr {$yi + 10.3}]
rect m5 $row_left [expr {$yi + 0.9}] $row_right [expr {$yi + 10.3}]
rect m6 $row_left [expr {$yi + 0.9}] $row_right [expr {$yi + 10.3}]
rect via3 $row_left [expr {$yi + 1.0}] $row_right [expr {$yi + 4.9}]
rect via4 $row_left [expr {$yi + 1.0}] $row_right [expr {$yi + 4.9}]
rect via5 [expr {$row_left + 0.4}] [expr {$yi + 1.4}] [expr {$row_right - 0.4}] [expr {$yi + 4.5}]

# Two exits over the dummy columns to the lower edge and the tap ring (each half of the row,
# 57 mA RMS, 6.94 um TopMetal1 for 104 mA, and a full via stack down to the ring's Metal1)
pair m6 $row_left 0 [expr {$row_left + $width}] [expr {$yi + 10.3}]
pair via1 $row_left 0.1 [expr {$row_left + $width}] 0.9
foreach via {via2 via3 via4} {
    pair $via $row_left 0.1 [expr {$row_left + $width}] 2.0
}
pair via5 [expr {$row_left + 0.4}] 0.35 [expr {$row_left + $width - 0.4}] 2.0

# INPUT GATES
# 33 mA peak, 23 mA RMS a side. TopMetal1 tracks of 4 um (60 mA). Each column rises on 2 um of
# Metal2 (2.9 mA RMS, 4 mA) to its lower gate bar, widened to 0.9 um.
set in_lower 2.4
set in_upper 8.04
set track_left [expr {[column 1] + 1.67}]
for {set i 1} {$i < $columns - 1} {incr i} {
    set x [column $i]
    set low [level $i $in_lower $in_upper]
    rect m2 [expr {$x + 0.15}] [expr {$yi - 0.6}] [expr {$x + 6.79}] [expr {$yi + 0.295}]
    rect m2 [expr {$x + 2.47}] [expr {$low + 0.3}] [expr {$x + 4.47}] [expr {$yi + 0.295}]
    foreach via {via2 via3 via4} {
        rect $via [expr {$x + 2.47}] [expr {$low + 0.5}] [expr {$x + 4.47}] [expr {$low + 3.5}]
    }
    rect via5 [expr {$x + 2.47}] [expr {$low + 0.5}] [expr {$x + 4.47}] [expr {$low + 3.5}]
}

# The tracks swap heights at the axis: INN jogs on TopMetal1 (2 um, 30 mA), INP bridges the
# jog on TopMetal2 (4 um, 64 mA, two TopVia2 cuts for 12 mA RMS).
set track_mirror [expr {2.0 * $xc - $track_left}]
rect m6 $track_left $in_lower [expr {$xc - 2.64}] [expr {$in_lower + 4.0}]
rect m6 [expr {$xc - 1.0}] $in_lower $track_mirror [expr {$in_lower + 4.0}]
rect m6 $track_left $in_upper [expr {$xc + 1.0}] [expr {$in_upper + 4.0}]
rect m6 [expr {$xc + 2.64}] $in_upper $track_mirror [expr {$in_upper + 4.0}]
rect m6 [expr {$xc - 1.0}] $in_lower [expr {$xc + 1.0}] [expr {$in_upper + 4.0}]
rect m7 [expr {$xc - 11.0}] $in_upper [expr {$xc + 4.9}] [expr {$in_upper + 4.0}]
rect via6 [expr {$xc + 2.8}] $in_upper [expr {$xc + 4.9}] [expr {$in_upper + 4.0}]

# Exits to the lower edge on TopMetal2, 4 um (64 mA), four TopVia2 cuts (40 mA)
rect m7 [expr {$xc - 11.0}] 0 [expr {$xc - 7.0}] [expr {$in_upper + 4.0}]
rect via6 [expr {$xc - 11.0}] $in_lower [expr {$xc - 7.0}] [expr {$in_lower + 4.0}]
rect m7 [expr {$xc + 7.0}] 0 [expr {$xc + 11.0}] [expr {$in_lower + 4.0}]
rect via6 [expr {$xc + 7.0}] $in_lower [expr {$xc + 11.0}] [expr {$in_lower + 4.0}]

# CASCODE GATES
# Measured at tt, 3.3 V, IP1dB + 3 dB in the capacitors of a side: 33 mA peak, 16 mA RMS and
# about 0 average, so 2.0 mA RMS a column. Each column is strapped as the input gates are (2 um
# Metal2 riser, upper gate bar widened to 0.9 um). The upper tracks carry eight columns next to
# the riser (16 mA) and are 9 um of Metal3 (18 mA), the lower tracks at most four (8 mA) on 6 um
# (12 mA).
set g2_lower [expr {$yc + 12.0}]
set g2_upper [expr {$g2_lower + 6.5}]
set g2_top [expr {$g2_upper + 9.0}]
set riser_left 54.8
set riser_right 56.4
for {set i 1} {$i < $columns - 1} {incr i} {
    set x [column $i]
    set low [level $i $g2_upper $g2_lower]
    rect m2 [expr {$x + 0.15}] [expr {$yc + 10.445}] [expr {$x + 6.79}] [expr {$yc + 11.3}]
    rect m2 [expr {$x + 2.47}] [expr {$yc + 10.445}] [expr {$x + 4.47}] [expr {$low + 5.7}]
    rect via2 [expr {$x + 2.47}] [expr {$low + 0.3}] [expr {$x + 4.47}] [expr {$low + 5.7}]
}

# The tracks swap heights at the axis. G2N jogs on 3 um of Metal3 with a 2 um Metal4 strap
# between the drain risers of the middle columns (10 mA for the 8 mA of four columns). G2P
# bridges the jog on a Metal2 plate that also takes in column 8's riser. It drops from the upper
# track on 5.5 um (11 mA for five columns, 121 Via2 cuts), passes under the jog 7.5 um high
# (15 mA) and rises to the lower track through 26 Via2 cuts (10.4 mA for 8 mA). It stays off the
# upper half of the jog to keep its coupling to G2N low.
set g2_left [expr {[column 1] + 2.47}]
rect m3 $riser_left $g2_upper [expr {$xc - 2.0}] [expr {$g2_upper + 6.0}]
rect m3 [expr {$xc - 1.5}] $g2_upper [expr {2.0 * $xc - $riser_left}] [expr {$g2_upper + 6.0}]
rect m3 $g2_left $g2_lower [expr {$xc + 1.5}] [expr {$g2_lower + 6.0}]
rect m3 [expr {$xc + 2.0}] $g2_lower [expr {2.0 * $xc - $g2_left}] [expr {$g2_lower + 6.0}]
rect m3 [expr {$xc - 1.5}] $g2_lower [expr {$xc + 1.5}] [expr {$g2_upper + 6.0}]
rect m4 [expr {$xc - 1.0}] [expr {$g2_lower + 3.0}] [expr {$xc + 1.0}] [expr {$g2_upper + 3.0}]
rect via3 [expr {$xc - 0.9}] [expr {$g2_lower + 3.1}] [expr {$xc + 0.9}] [expr {$g2_lower + 5.7}]
rect via3 [expr {$xc - 0.9}] [expr {$g2_upper + 0.3}] [expr {$xc + 0.9}] [expr {$g2_upper + 2.9}]
rect m2 [expr {$xc - 7.5}] $g2_lower [expr {$xc + 2.95}] [expr {$g2_upper + 1.0}]
rect m2 [expr {$xc - 7.5}] [expr {$g2_upper + 1.0}] [expr {$xc - 2.0}] [expr {$g2_upper + 6.0}]
rect via2 [expr {$xc - 7.4}] [expr {$g2_upper + 0.3}] [expr {$xc - 2.1}] [expr {$g2_upper + 5.7}]
rect via2 [expr {$xc + 2.1}] [expr {$g2_lower + 0.3}] [expr {$xc + 2.85}] [expr {$g2_lower + 5.7}]

# Widening of the upper tracks, stopped short of the jog to hold G2P to G2N coupling
pair m3 $riser_left [expr {$g2_upper + 6.0}] [expr {$xc - 5.5}] $g2_top

# DRAINS
# 56.6 mA RMS a side, 7.1 mA RMS a column. Each column rises on 6 um of Metal4 (12 mA) to a
# 5 um TopMetal1 track (75 mA), through Via4 and TopVia1 arrays of 5.8 um by 4 um. The two
# columns beside the axis keep their arrays 3.3 um clear of it, away from the jog.
set out_lower [expr {$g2_upper + 7.0}]
set out_upper [expr {$out_lower + 7.5}]
for {set i 1} {$i < $columns - 1} {incr i} {
    set x [column $i]
    set low [level $i $out_upper $out_lower]
    rect m4 [expr {$x + 0.47}] [expr {$yc + 5.5}] [expr {$x + 6.47}] [expr {$low + 5.0}]
    set via_left [expr {max($x + 0.57, $i == $columns / 2 ? $xc + 3.3 : 0)}]
    set via_right [expr {min($x + 6.37, $i == $columns / 2 - 1 ? $xc - 3.3 : $cell_width)}]
    rect via4 $via_left [expr {$low + 0.5}] $via_right [expr {$low + 4.5}]
    rect via5 $via_left [expr {$low + 0.5}] $via_right [expr {$low + 4.5}]
}

# The tracks swap heights at the axis: OUTN jogs on TopMetal1 (3 um, 45 mA), OUTP bridges the
# jog on TopMetal2 (5 um, 80 mA, four TopVia2 cuts for 28 mA RMS).
set out_left [expr {[column 1] - 0.53}]
set out_mirror [expr {2.0 * $xc - $out_left}]
rect m6 $out_left $out_upper [expr {$xc - 3.14}] [expr {$out_upper + 5.0}]
rect m6 [expr {$xc - 1.5}] $out_upper $out_mirror [expr {$out_upper + 5.0}]
rect m6 $out_left $out_lower [expr {$xc + 1.5}] [expr {$out_lower + 5.0}]
rect m6 [expr {$xc + 3.14}] $out_lower $out_mirror [expr {$out_lower + 5.0}]
rect m6 [expr {$xc - 1.5}] $out_lower [expr {$xc + 1.5}] [expr {$out_upper + 5.0}]
rect m7 [expr {$xc - 16.0}] $out_lower [expr {$xc + 7.9}] [expr {$out_lower + 5.0}]
rect via6 [expr {$xc + 3.3}] $out_lower [expr {$xc + 7.9}] [expr {$out_lower + 5.0}]

# Exits to the upper edge on TopMetal2, 6 um (96 mA), six TopVia2 cuts (60 mA)
rect m7 [expr {$xc - 16.0}] $out_lower [expr {$xc - 10.0}] $cell_height
rect via6 [expr {$xc - 16.0}] $out_upper [expr {$xc - 10.0}] [expr {$out_upper + 5.0}]
rect m7 [expr {$xc + 10.0}] $out_upper [expr {$xc + 16.0}] $cell_height
rect via6 [expr {$xc + 10.0}] $out_upper [expr {$xc + 16.0}] [expr {$out_upper + 5.0}]

# CASCODE GATE NETWORK
# Four 23.87 um cap_cmim units a side, top plates to G2, bottom plates to VSS
set cap_pitch 26.0
set cap_x 2.5
set cap_y 2.5
set unit 25.07
foreach dx {0 1} {
    foreach dy {0 1} {
        set x [expr {$cap_x + $dx * $cap_pitch}]
        set y [expr {$cap_y + $dy * $cap_pitch}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::cap_cmim capp$dx$dy w 23.87 l 23.87
        set x [expr {$cell_width - $x - $unit}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::cap_cmim capn$dx$dy w 23.87 l 23.87
    }
}
set cap_right [expr {$cap_x + $cap_pitch + $unit}]

# Bottom plates joined on Metal5 bridges, and to the VSS plate of the row
pair m5 [expr {$cap_x + 10.0}] [expr {$cap_y + 20.0}] [expr {$cap_x + 15.0}] [expr {$cap_y + 32.0}]
pair m5 [expr {$cap_x + 36.0}] [expr {$cap_y + 20.0}] [expr {$cap_x + 41.0}] [expr {$cap_y + 32.0}]
pair m5 [expr {$cap_x + 20.0}] [expr {$cap_y + 10.0}] [expr {$cap_x + 32.0}] [expr {$cap_y + 15.0}]
pair m5 [expr {$cap_x + 20.0}] [expr {$cap_y + 36.0}] [expr {$cap_x + 32.0}] [expr {$cap_y + 41.0}]
pair m5 [expr {$cap_right - 1.0}] [expr {$yi + 0.9}] [expr {$row_left + 0.5}] [expr {$yi + 10.3}]

# Top plates joined on TopMetal1 bridges and taken to the riser (16 mA RMS, 6 um, 90 mA), down
# through 18 TopVia1 cuts (25 mA) and 54 Via4 and Via3 cuts (21.6 mA)
pair m6 [expr {$cap_x + 10.0}] [expr {$cap_y + 20.0}] [expr {$cap_x + 15.0}] [expr {$cap_y + 32.0}]
pair m6 [expr {$cap_x + 36.0}] [expr {$cap_y + 20.0}] [expr {$cap_x + 41.0}] [expr {$cap_y + 32.0}]
pair m6 [expr {$cap_x + 20.0}] [expr {$cap_y + 10.0}] [expr {$cap_x + 32.0}] [expr {$cap_y + 15.0}]
pair m6 [expr {$cap_x + 20.0}] [expr {$cap_y + 36.0}] [expr {$cap_x + 32.0}] [expr {$cap_y + 41.0}]
pair m6 [expr {$cap_right - 3.0}] $g2_upper [expr {$riser_right + 1.0}] [expr {$g2_upper + 6.0}]
foreach via {via3 via4} {
    pair $via $riser_left [expr {$g2_upper + 0.3}] $riser_right [expr {$g2_top - 0.3}]
}
pair via5 [expr {$riser_left - 0.4}] [expr {$g2_upper + 0.3}] [expr {$riser_right + 0.4}] [expr {$g2_upper + 5.7}]

# Resistors above the capacitors, the riser to their lower end (G2) and VG2 at the upper end
set res_x 52.6
set res_y 55.5
box ${res_x}um ${res_y}um ${res_x}um ${res_y}um
magic::gencell sg13g2::rppd resp w 1 l 10 bar 0 guard 0
set x [expr {$cell_width - $res_x - 1.0}]
box ${x}um ${res_y}um ${x}um ${res_y}um
magic::gencell sg13g2::rppd resn w 1 l 10 bar 0 guard 0
pair m3 $riser_left $g2_upper $riser_right [expr {$res_y + 0.3}]
pair m2 [expr {$res_x + 0.07}] [expr {$res_y - 0.5}] $riser_right [expr {$res_y + 0.295}]
pair via2 [expr {$riser_left + 0.2}] [expr {$res_y - 0.4}] [expr {$riser_right - 0.1}] [expr {$res_y + 0.2}]
pair m2 [expr {$res_x + 0.07}] [expr {$res_y + 10.525}] [expr {$res_x + 0.93}] [expr {$res_y + 12.8}]
pair via2 [expr {$res_x + 0.07}] [expr {$res_y + 12.1}] [expr {$res_x + 0.93}] [expr {$res_y + 12.7}]

# VG2 carries only the resistors' DC, so a 3 um Metal3 strap is ample
rect m3 [expr {$res_x - 0.5}] [expr {$cell_height - 3.0}] [expr {$cell_width - $res_x + 0.5}] $cell_height

# SUBSTRATE TAPS
# A ring at the edge, and a strip above the cascodes that keeps every device within 20 um of
# a tap (LU.b).
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
set ring 1.0
tap 0 0 $cell_width $ring
tap 0 [expr {$cell_height - $ring}] $cell_width $cell_height
tap 0 0 $ring $cell_height
tap [expr {$cell_width - $ring}] 0 $cell_width $cell_height
tap 0 [expr {$yc + 11.0}] $cell_width [expr {$yc + 11.7}]

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}
port_label INP metal7 [expr {$xc - 11.0}] 0 [expr {$xc - 7.0}] 1.0
port_label INN metal7 [expr {$xc + 7.0}] 0 [expr {$xc + 11.0}] 1.0
port_label OUTP metal7 [expr {$xc - 16.0}] [expr {$cell_height - 1.0}] [expr {$xc - 10.0}] $cell_height
port_label OUTN metal7 [expr {$xc + 10.0}] [expr {$cell_height - 1.0}] [expr {$xc + 16.0}] $cell_height
port_label VG2 metal3 [expr {$xc - 1.0}] [expr {$cell_height - 1.0}] [expr {$xc + 1.0}] $cell_height
port_label VSS metal6 $row_left 0 [expr {$row_left + $width}] 1.0

select top cell
gds write $env(GDS_OUT)
quit -noprompt
