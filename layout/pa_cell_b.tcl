load pa_cell_b -silent
snap internal

# Straps are sized by the kit's current density limits for 105 C (Metal1 1 mA/um, Metal2 to
# Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, Via1 to Via4 0.4 mA, TopVia1 1.4 mA,
# TopVia2 10 mA a cut). The cell's 0.1 W raises its junction only a few degrees over the 85 C
# ambient, so 105 C covers it. The kit gives no separate RMS limit, so peak currents are held
# to these figures.

# DIMENSIONS
set pitch 7.44            ;# column pitch, so that the ThickGateOx of neighbours merges
set width 6.94            ;# one 8-finger 80 um device
set columns 18            ;# 16 pairs and a dummy at each end
set x0 58.0
set xc [expr {$x0 + (($columns - 1) * $pitch + $width) / 2.0}]
set cell_width [expr {2.0 * $xc}]
set cell_height 70.5

set yi 13.4               ;# input devices
set yc [expr {$yi + 10.73}]   ;# cascodes, poly ends 0.18 apart and ThickGateOx abutting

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

# Source and drain stripe k of a device at x (Metal2 from the generator)
proc stripe {x k} {
    return [list [expr {$x + 0.05 + 0.83 * $k}] [expr {$x + 0.25 + 0.83 * $k}]]
}

# The source and drain vias stop short of the gate bar, which a full stripe would pass within
# 0.15 um of (M2.b).
proc place {x y name topc botc vias} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_hv_nmos $name w 10 l 0.45 nf 8 topc $topc botc $botc conn_gates 1 guard 0 \
        viasrc $vias viadrn $vias
}

# DEVICE ROW
for {set i 0} {$i < $columns} {incr i} {
    set x [column $i]
    set side [lindex $order $i]
    place $x $yi input$i 0 1 -90
    place $x $yc cascode$i 1 0 +90
    if {$side eq "D"} {
        # Dummy: gate, source and drain joined on Metal2 and taken to VSS below
        rect m2 $x $yi [expr {$x + $width}] [expr {$yc + 10.55}]
        rect via2 [expr {$x + 0.3}] [expr {$yi + 0.5}] [expr {$x + $width - 0.3}] [expr {$yi + 4.8}]
        continue
    }

    # Both drains sit on the inner stripes, as the schematic's junction areas assume. The mid
    # node joins the input's inner stripes to the cascode's outer ones on a 6.94 um Metal3
    # plate (10.6 mA peak, 14 mA).
    foreach k {1 3 5 7} {
        lassign [stripe $x $k] left right
        rect via2 $left [expr {$yi + 5.5}] $right [expr {$yi + 10.15}]
        rect via2 $left [expr {$yc + 5.17}] $right [expr {$yc + 8.9}]
    }
    foreach k {0 2 4 6 8} {
        lassign [stripe $x $k] left right
        rect via2 $left [expr {$yi + 1.6}] $right [expr {$yi + 4.8}]
        rect via2 $left [expr {$yc + 0.4}] $right [expr {$yc + 4.47}]
    }
    rect m3 $x [expr {$yi + 5.4}] [expr {$x + $width}] [expr {$yc + 4.57}]
    rect m3 $x [expr {$yc + 5.07}] [expr {$x + $width}] [expr {$yc + 10.15}]
}

# VSS
# Sources of both sides, up to 75 mA DC at IP1dB + 3 dB. Metal3 strip and Metal4, Metal5 plates
# along the row, and a 9.9 um TopMetal1 strap (150 mA) above them.
set row_left $x0
set row_right [expr {[column [expr {$columns - 1}]] + $width}]
rect m3 $row_left [expr {$yi + 0.4}] $row_right [expr {$yi + 4.9}]
rect m4 $row_left [expr {$yi + 0.4}] $row_right [expr {$yi + 10.3}]
rect m5 $row_left [expr {$yi + 0.4}] $row_right [expr {$yi + 10.3}]
rect m6 $row_left [expr {$yi + 0.4}] $row_right [expr {$yi + 10.3}]
rect via3 $row_left [expr {$yi + 0.5}] $row_right [expr {$yi + 4.8}]
rect via4 $row_left [expr {$yi + 0.5}] $row_right [expr {$yi + 4.8}]
rect via5 [expr {$row_left + 0.4}] [expr {$yi + 0.9}] [expr {$row_right - 0.4}] [expr {$yi + 4.4}]

# Two exits over the dummy columns to the lower edge and the tap ring (37.5 mA each, 6.94 um
# TopMetal1, and a full via stack down to the ring's Metal1)
pair m6 $row_left 0 [expr {$row_left + $width}] [expr {$yi + 10.3}]
pair via1 $row_left 0.1 [expr {$row_left + $width}] 0.9
foreach via {via2 via3 via4} {
    pair $via $row_left 0.1 [expr {$row_left + $width}] 2.0
}
pair via5 [expr {$row_left + 0.4}] 0.35 [expr {$row_left + $width - 0.4}] 2.0

# INPUT GATES
# 1.34 pF a side swinging about 1 V at 2.45 GHz: 21 mA peak, 15 mA RMS. TopMetal1 tracks of
# 4 um (60 mA), each column dropping 2.6 mA peak on 1.6 um of Metal2.
set inp_low 2.4
set inn_low 8.04
set track_left [expr {[column 1] + 1.67}]
set track_right [expr {[column 16] + 5.27}]
rect m6 $track_left $inp_low $track_right [expr {$inp_low + 4.0}]
rect m6 $track_left $inn_low $track_right [expr {$inn_low + 4.0}]
for {set i 1} {$i < $columns - 1} {incr i} {
    set x [column $i]
    set low [expr {[lindex $order $i] eq "P" ? $inp_low : $inn_low}]
    rect m2 [expr {$x + 2.67}] [expr {$low + 0.3}] [expr {$x + 4.27}] [expr {$yi + 0.295}]
    foreach via {via2 via3 via4} {
        rect $via [expr {$x + 2.67}] [expr {$low + 0.5}] [expr {$x + 4.27}] [expr {$low + 3.5}]
    }
    rect via5 [expr {$x + 2.67}] [expr {$low + 0.5}] [expr {$x + 4.27}] [expr {$low + 3.5}]
}

# Exits to the lower edge on TopMetal2, 4 um (64 mA), four TopVia2 cuts (40 mA)
rect m7 [expr {$xc - 10.0}] 0 [expr {$xc - 6.0}] [expr {$inp_low + 4.0}]
rect via6 [expr {$xc - 10.0}] $inp_low [expr {$xc - 6.0}] [expr {$inp_low + 4.0}]
rect m7 [expr {$xc + 6.0}] 0 [expr {$xc + 10.0}] [expr {$inn_low + 4.0}]
rect via6 [expr {$xc + 6.0}] $inn_low [expr {$xc + 10.0}] [expr {$inn_low + 4.0}]

# CASCODE GATES
# Gate charge of 1.34 pF a side at about 0.4 V swing: 8 mA peak. Metal3 tracks of 4 um,
# 1 mA a column on 1 um of Metal2.
set g2n_low [expr {$yc + 11.47}]
set g2p_low [expr {$g2n_low + 4.5}]
set riser_left 54.8
set riser_right 56.4
rect m3 $riser_left $g2p_low [expr {[column 16] + 3.97}] [expr {$g2p_low + 4.0}]
rect m3 [expr {[column 1] + 2.97}] $g2n_low [expr {2.0 * $xc - $riser_left}] [expr {$g2n_low + 4.0}]
for {set i 1} {$i < $columns - 1} {incr i} {
    set x [column $i]
    set low [expr {[lindex $order $i] eq "P" ? $g2p_low : $g2n_low}]
    rect m2 [expr {$x + 2.97}] [expr {$yc + 10.45}] [expr {$x + 3.97}] [expr {$low + 3.7}]
    rect via2 [expr {$x + 2.97}] [expr {$low + 0.3}] [expr {$x + 3.97}] [expr {$low + 3.7}]
}

# DRAINS
# 85 mA peak a side at 3.3 V and IP1dB + 3 dB, 10.6 mA a column. Each column rises on 6 um of
# Metal4 (12 mA) to a 6 um TopMetal1 track (90 mA).
set outn_low [expr {$g2p_low + 5.8}]
set outp_low [expr {$outn_low + 7.64}]
rect m6 [expr {[column 1] - 0.53}] $outn_low [expr {[column 16] + 7.47}] [expr {$outn_low + 6.0}]
rect m6 [expr {[column 1] - 0.53}] $outp_low [expr {[column 16] + 7.47}] [expr {$outp_low + 6.0}]
for {set i 1} {$i < $columns - 1} {incr i} {
    set x [column $i]
    set low [expr {[lindex $order $i] eq "P" ? $outp_low : $outn_low}]
    rect m4 [expr {$x + 0.47}] [expr {$yc + 5.07}] [expr {$x + 6.47}] [expr {$low + 6.0}]
    rect via3 [expr {$x + 0.57}] [expr {$yc + 5.17}] [expr {$x + 6.37}] [expr {$yc + 10.05}]
    rect via4 [expr {$x + 0.57}] [expr {$low + 0.5}] [expr {$x + 6.37}] [expr {$low + 5.5}]
    rect via5 [expr {$x + 0.57}] [expr {$low + 0.5}] [expr {$x + 6.37}] [expr {$low + 5.5}]
}

# Exits to the upper edge on TopMetal2, 6 um (96 mA), nine TopVia2 cuts (90 mA)
rect m7 [expr {$xc - 10.0}] $outp_low [expr {$xc - 4.0}] $cell_height
rect via6 [expr {$xc - 10.0}] $outp_low [expr {$xc - 4.0}] [expr {$outp_low + 6.0}]
rect m7 [expr {$xc + 4.0}] $outn_low [expr {$xc + 10.0}] $cell_height
rect via6 [expr {$xc + 4.0}] $outn_low [expr {$xc + 10.0}] [expr {$outn_low + 6.0}]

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
pair m5 [expr {$cap_right - 1.0}] [expr {$yi + 0.4}] [expr {$row_left + 0.5}] [expr {$yi + 10.3}]

# Top plates joined on TopMetal1 bridges and taken to the riser (8 mA peak, 4 um)
pair m6 [expr {$cap_x + 10.0}] [expr {$cap_y + 20.0}] [expr {$cap_x + 15.0}] [expr {$cap_y + 32.0}]
pair m6 [expr {$cap_x + 36.0}] [expr {$cap_y + 20.0}] [expr {$cap_x + 41.0}] [expr {$cap_y + 32.0}]
pair m6 [expr {$cap_x + 20.0}] [expr {$cap_y + 10.0}] [expr {$cap_x + 32.0}] [expr {$cap_y + 15.0}]
pair m6 [expr {$cap_x + 20.0}] [expr {$cap_y + 36.0}] [expr {$cap_x + 32.0}] [expr {$cap_y + 41.0}]
pair m6 [expr {$cap_right - 3.0}] $g2p_low [expr {$riser_right + 1.0}] [expr {$g2p_low + 4.0}]
foreach via {via3 via4} {
    pair $via $riser_left [expr {$g2p_low + 0.3}] $riser_right [expr {$g2p_low + 3.7}]
}
pair via5 [expr {$riser_left - 0.4}] [expr {$g2p_low + 0.3}] [expr {$riser_right + 0.4}] [expr {$g2p_low + 3.7}]
rect m3 [expr {2.0 * $xc - $riser_right}] $g2n_low [expr {2.0 * $xc - $riser_left}] [expr {$g2p_low + 4.0}]

# Resistors above the capacitors, the riser to their lower end (G2) and VG2 at the upper end
set res_x 52.6
set res_y 55.5
box ${res_x}um ${res_y}um ${res_x}um ${res_y}um
magic::gencell sg13g2::rppd resp w 1 l 10 bar 0 guard 0
set x [expr {$cell_width - $res_x - 1.0}]
box ${x}um ${res_y}um ${x}um ${res_y}um
magic::gencell sg13g2::rppd resn w 1 l 10 bar 0 guard 0
pair m3 $riser_left $g2p_low $riser_right [expr {$res_y + 0.3}]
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
tap 0 [expr {$yc + 10.9}] $cell_width [expr {$yc + 11.6}]

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}
port_label INP metal7 [expr {$xc - 10.0}] 0 [expr {$xc - 6.0}] 1.0
port_label INN metal7 [expr {$xc + 6.0}] 0 [expr {$xc + 10.0}] 1.0
port_label OUTP metal7 [expr {$xc - 10.0}] [expr {$cell_height - 1.0}] [expr {$xc - 4.0}] $cell_height
port_label OUTN metal7 [expr {$xc + 4.0}] [expr {$cell_height - 1.0}] [expr {$xc + 10.0}] $cell_height
port_label VG2 metal3 [expr {$xc - 1.0}] [expr {$cell_height - 1.0}] [expr {$xc + 1.0}] $cell_height
port_label VSS metal6 $row_left 0 [expr {$row_left + $width}] 1.0

select top cell
gds write $env(GDS_OUT)
quit -noprompt
