load pa_cell_a -silent
snap internal
drc off

# Straps are sized by the kit's current density limits for 105 C (Metal1 1 mA/um, Metal2 to
# Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, Via1 to Via4 0.4 mA, TopVia1 1.4 mA,
# TopVia2 10 mA a cut). The kit gives no RMS limit, so RMS currents are held to the same figures.
# Currents were measured in the whole PA with V2 held by its follower tap, at tt, 3.3 V and
# IP1dB + 3 dB (12 dBm), over the last 8 RF cycles of the level. A side carries 27 mA peak,
# 10.7 mA average and 14.1 mA RMS of drain current. A column carries 6.9 mA peak, 2.7 mA average
# and 3.5 mA RMS at the drain, 3.7 mA RMS at the mid node and 4.1 mA RMS at the source. The input
# gates take 10.7 mA peak and 5.5 mA RMS a side (1.0 mA RMS a column), the cascode gates 8.0 mA
# peak and 3.7 mA RMS (0.9 mA a column). VSS carries both sides, 21.5 mA average and 23.3 mA RMS.
# At ff_hot, 3.3 V and 13 dBm (IP1dB + 2.4 dB) the input gates take 9 % more and no other figure
# is more than 4 % higher.

proc rect {type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

# Paints a shape and its mirror image about x = 0
proc pair {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    rect $type [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc tag {name type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $type
}

# Place a generated device with its centre at (x, y)
proc place {device name x y angle args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    if {$angle != 0} {rotate $angle}
    set corners [box values]
    set cx [expr {([lindex $corners 0] + [lindex $corners 2]) / 2.0}]
    set cy [expr {([lindex $corners 1] + [lindex $corners 3]) / 2.0}]
    move e [expr {$x - $cx}]um
    move n [expr {$y - $cy}]um
    select clear
}

# PLAN
# Units are um. The cell mirrors about x = 0, and the mirror image of a P device is an N device,
# so every P net is drawn as the mirror image of its N net. The input row is centred on y = 0 and
# the cascode row on y = $cascode_y. Only the left half is described below, and pair draws both.
set pitch 5.2
set centre_gap 3.0        ;# extra room between the middle columns for the track crossovers
set cascode_y 13.5
set order {D P N N P}     ;# left half, the right half is its mirror (N P P N D)
set half_width 1.81       ;# diffusion of the generator's nf 4 device
set inner {-0.83 0.83}    ;# input drains (mid node), cascode drains
set outer {-1.66 0 1.66}  ;# input sources, cascode sources (mid node)
set edge_x 55.0
set edge_bottom -49.5
set edge_top 31.5
set row_end 21.6          ;# outer edge of the outermost pair
set bar_gap [expr {1.5 + 1.64}]   ;# drain bars end this far from x = 0

# Gate tracks, Metal2 and Metal3 together: [bottom top]
set upper_track {-12.0 -9.6}      ;# GP on the left, GN on the right
set lower_track {-15.6 -13.2}
set cascode_low {20.0 22.4}       ;# G2P on the left, G2N on the right
set cascode_high {23.6 26.0}

proc column {k} {
    global pitch centre_gap
    return [expr {($k - 4.5) * $pitch - $centre_gap / 2.0}]
}

# Bars across each device, bottom to top, alternating the device's two diffusion nets. Each
# stripe lands on every bar of its own net through 5 Via2 cuts (2.0 mA for 1.0 mA), so no
# stripe carries more than 0.46 mA RMS along its 0.3 um Metal1 and 0.2 um Metal2 (0.7 mA)
# before it reaches a via. The cascode drain bars are drawn on Metal4 over Via2 and Via3 stacks,
# because Metal3 drain bars 0.3 um from the mid-node bars coupled the drain back to the cascode
# source and made the amplifier unstable near 6 GHz.
set bars {{-4.85 -2.65} {-2.35 -0.15} {0.15 2.35} {2.65 4.85}}

# DEVICE ROWS
# Every gate is contacted at both ends. The far end (input top, cascode bottom) is joined to the
# near end by a Metal1 and Metal2 strap in the gap on the outer side of the device: 0.5 mA RMS,
# Metal1 1.14 um and Metal2 0.9 um (2.9 mA).
set fet {w 10 l 0.45 nf 4 guard 0 conn_gates 1 doports 0 viagate 0 topc 1 botc 1}
for {set k 0} {$k < 5} {incr k} {
    set x [column $k]
    set side [lindex $order $k]
    place sg13_hv_nmos input_l$k $x 0 0 {*}$fet
    place sg13_hv_nmos cascode_l$k $x $cascode_y 0 {*}$fet
    place sg13_hv_nmos input_r$k [expr {-$x}] 0 0 {*}$fet
    place sg13_hv_nmos cascode_r$k [expr {-$x}] $cascode_y 0 {*}$fet
    set left [expr {$x - $half_width}]
    set right [expr {$x + $half_width}]

    if {$side eq "D"} {
        # Dummies: stripes and both gate ends of both devices on one Metal2 plate to VSS
        pair m2 $left -8.6 $right [expr {$cascode_y + 5.9}]
        pair via2 [expr {$left + 0.1}] -8.5 [expr {$right - 0.1}] -5.6
        foreach {low high cut_low cut_high} [list -5.9 -5.14 -5.85 -5.4 5.14 5.8 5.35 5.75 \
                [expr {$cascode_y - 5.8}] [expr {$cascode_y - 5.14}] [expr {$cascode_y - 5.75}] [expr {$cascode_y - 5.35}] \
                [expr {$cascode_y + 5.14}] [expr {$cascode_y + 5.8}] [expr {$cascode_y + 5.35}] [expr {$cascode_y + 5.75}]] {
            pair m1 [expr {$x - 1.66}] $low [expr {$x + 1.66}] $high
            pair via1 [expr {$x - 1.5}] $cut_low [expr {$x + 1.5}] $cut_high
        }
        continue
    }

    # Source and drain stripes: a Via2 row under every bar of the stripe's own net
    foreach {row stripes_low stripes_high} [list 0 $outer $inner $cascode_y $outer $inner] {
        foreach bar $bars net {low high low high} {
            lassign $bar y1 y2
            set drain [expr {$row != 0 && $net eq "high"}]
            if {$drain} {
                pair m4 $left [expr {$row + $y1 + 0.05}] [expr {$x + 1.05}] [expr {$row + $y2 - 0.05}]
            } else {
                pair m3 $left [expr {$row + $y1}] $right [expr {$row + $y2}]
            }
            foreach c [expr {$net eq "low" ? $stripes_low : $stripes_high}] {
                set cut [list [expr {$x + $c - 0.18}] [expr {$row + $y1 + 0.1}] [expr {$x + $c + 0.18}] [expr {$row + $y2 - 0.1}]]
                pair via2 {*}$cut
                if {$drain} {
                    pair via3 {*}$cut
                }
            }
        }
    }

    # VSS: the lowest bar runs down into the VSS plate, the third one reaches it on a Metal4
    # strip. 2.1 mA RMS on 1.6 um of Metal4 (3.2 mA) and 12 Via3 cuts a bar (4.8 mA).
    set strip_out [list [expr {$x - 1.85}] [expr {$x - 0.25}]]
    set strip_in [list [expr {$x + 0.25}] [expr {$x + 1.85}]]
    pair m3 $left -5.5 $right -2.65
    pair m4 {*}[lindex $strip_out 0] -5.5 [lindex $strip_out 1] 2.35
    foreach bar {{-4.85 -2.65} {0.15 2.35}} {
        pair via3 [lindex $strip_out 0] [expr {[lindex $bar 0] + 0.1}] [lindex $strip_out 1] [expr {[lindex $bar 1] - 0.1}]
    }

    # Mid node: input bars 2 and 4 and cascode bar 1 on a Metal4 strip, and one Metal3 and
    # Metal4 plate across the gap between the rows. 3.7 mA RMS on 3.6 um of each (14 mA), 1.9 mA
    # on the 1.6 um strips. Cascode bar 3 reaches bar 1 on a 1 um Metal3 and Metal4 link beside
    # the device (1.9 mA, 4 mA).
    pair m4 [lindex $strip_in 0] -2.35 [lindex $strip_in 1] [expr {$cascode_y - 2.65}]
    pair m3 $left 4.85 $right [expr {$cascode_y - 4.85}]
    pair m4 $left 4.85 $right [expr {$cascode_y - 5.1}]
    foreach bar [list {-2.35 -0.15} {2.65 4.85} [list [expr {$cascode_y - 4.85}] [expr {$cascode_y - 2.65}]]] {
        pair via3 [lindex $strip_in 0] [expr {[lindex $bar 0] + 0.1}] [lindex $strip_in 1] [expr {[lindex $bar 1] - 0.1}]
    }
    set link [list [expr {$x + 1.6}] [expr {$x + 2.6}]]
    pair m3 $right [expr {$cascode_y - 4.85}] [lindex $link 1] [expr {$cascode_y - 2.65}]
    pair m3 $right [expr {$cascode_y + 0.15}] [lindex $link 1] [expr {$cascode_y + 2.35}]
    pair m3 [lindex $link 0] [expr {$cascode_y - 4.85}] [lindex $link 1] [expr {$cascode_y + 2.35}]
    pair via3 [expr {$x + 1.7}] [expr {$cascode_y - 4.75}] [expr {$x + 2.5}] [expr {$cascode_y + 2.25}]

    # Drains: cascode bars 2 and 4 joined by a 1.6 um Metal5 strip, which carries one bar's
    # 1.8 mA RMS (3.2 mA), up to the TopMetal1 bar of the device's side through 12 TopVia1
    # cuts (16.8 mA for 3.5 mA). The landing stops 1.1 um right of the device centre, clear of
    # the mid-node link.
    set drain_low [expr {$cascode_y - 4.85}]
    set drain_high [expr {$cascode_y + 4.85}]
    pair m5 {*}[lindex $strip_out 0] $drain_low [lindex $strip_out 1] $drain_high
    foreach bar [list [list [expr {$cascode_y - 2.35}] [expr {$cascode_y - 0.15}]] \
                     [list [expr {$cascode_y + 2.65}] [expr {$cascode_y + 4.85}]]] {
        pair via4 [lindex $strip_out 0] [expr {[lindex $bar 0] + 0.1}] [lindex $strip_out 1] [expr {[lindex $bar 1] - 0.1}]
    }
    if {$side eq "P"} {
        set landing [list [expr {$cascode_y + 1.1}] [expr {$cascode_y + 4.75}]]
    } else {
        set landing [list [expr {$cascode_y - 4.75}] [expr {$cascode_y - 1.1}]]
    }
    # Next to the crossover the landing stops short of its bar's end (TV1.d)
    pair via5 [expr {$x - 1.75}] [lindex $landing 0] [expr {min($x + 1.1, -$bar_gap - 0.35)}] [lindex $landing 1]

    # Gate straps in the outer gap, far ends to near ends
    set strap_m1 [list [expr {$x - 3.17}] [expr {$x - 2.03}]]
    set strap_m2 [list [expr {$x - 3.05}] [expr {$x - 2.15}]]
    foreach row [list 0 $cascode_y] sign {1 -1} {
        set far [expr {$row + $sign * 5.14}]
        set far_edge [expr {$row + $sign * 5.7}]
        set near [expr {$row - $sign * 5.14}]
        set near_edge [expr {$row - $sign * 5.9}]
        pair m1 [lindex $strap_m1 0] [expr {min($far_edge, $near_edge)}] [lindex $strap_m1 1] [expr {max($far_edge, $near_edge)}]
        pair via1 {*}[lindex $strap_m2 0] [expr {min($far_edge, $near_edge) + 0.1}] [lindex $strap_m2 1] [expr {max($far_edge, $near_edge) - 0.1}]
        pair m1 [lindex $strap_m1 0] [expr {min($far, $far_edge)}] $right [expr {max($far, $far_edge)}]
        pair m1 [lindex $strap_m1 0] [expr {min($near, $near_edge)}] $right [expr {max($near, $near_edge)}]
    }

    # Near-end stubs to the gate tracks: the full device width of Metal1 (1.0 mA RMS,
    # 3.6 mA), joined to the strap on Metal2 beside the gate end only
    set input_track [expr {$side eq "P" ? $upper_track : $lower_track}]
    set cascode_track [expr {$side eq "P" ? $cascode_low : $cascode_high}]
    pair m1 $left [lindex $input_track 0] $right -5.14
    pair m1 $left [expr {$cascode_y + 5.14}] $right [lindex $cascode_track 1]
    pair m2 [lindex $strap_m2 0] -6.0 $right -5.25
    pair via1 [expr {$left + 0.1}] -5.9 [expr {$right - 0.1}] -5.4
    pair m2 [lindex $strap_m2 0] [expr {$cascode_y + 5.25}] $right [expr {$cascode_y + 6.0}]
    pair via1 [expr {$left + 0.1}] [expr {$cascode_y + 5.4}] [expr {$right - 0.1}] [expr {$cascode_y + 5.9}]
    foreach track [list $input_track $cascode_track] {
        pair via1 [expr {$left + 0.1}] [expr {[lindex $track 0] + 0.2}] [expr {$right - 0.1}] [expr {[lindex $track 1] - 0.2}]
    }
}

# SUBSTRATE
# The strip between the rows keeps every device within 10 um of a tie (LU.b allows 20 um).
rect psd -$edge_x 6.0 $edge_x 7.2
rect psc [expr {0.2 - $edge_x}] 6.3 [expr {$edge_x - 0.2}] 6.9
rect m1 -$edge_x 6.2 $edge_x 7.0
foreach {x1 y1 x2 y2} [list -$edge_x $edge_bottom $edge_x [expr {$edge_bottom + 1}] \
                            -$edge_x [expr {$edge_top - 1}] $edge_x $edge_top \
                            -$edge_x $edge_bottom [expr {1 - $edge_x}] $edge_top \
                            [expr {$edge_x - 1}] $edge_bottom $edge_x $edge_top] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}

# VSS PLATE
# Metal3 to Metal5 below the input row, 3.5 um (21 mA). Both sides' sources, 21.5 mA average
# and 23.3 mA RMS, half to each edge.
rect via3 -$edge_x -9.0 $edge_x -5.5
rect via4 -$edge_x -9.0 $edge_x -5.5
pair via1 [expr {0.2 - $edge_x}] -8.8 [expr {0.8 - $edge_x}] -5.7
pair via2 [expr {0.2 - $edge_x}] -8.8 [expr {0.8 - $edge_x}] -5.7
tag VSS metal4 -$edge_x -9.0 [expr {1 - $edge_x}] -5.5
tag VSS metal4 [expr {$edge_x - 1}] -9.0 $edge_x -5.5

# DRAIN BARS
# TopMetal1 bars of 4 um over the cascode row (60 mA), the upper one OUTP on the left and OUTN on
# the right. A side's 14.1 mA RMS at most. They change places at the centre, OUTN on TopMetal1
# and OUTP on TopMetal2, so that the two nets stay mirror images.
set low_bar [list [expr {$cascode_y - 5.0}] [expr {$cascode_y - 1.0}]]
set high_bar [list [expr {$cascode_y + 1.0}] [expr {$cascode_y + 5.0}]]
rect m6 -$row_end [lindex $high_bar 0] -$bar_gap [lindex $high_bar 1]
rect m6 $bar_gap [lindex $low_bar 0] $row_end [lindex $low_bar 1]
rect m6 -$row_end [lindex $low_bar 0] 1.5 [lindex $low_bar 1]
rect m6 -1.5 [lindex $low_bar 0] 1.5 [lindex $high_bar 1]
rect m6 -1.5 [lindex $high_bar 0] $row_end [lindex $high_bar 1]
rect m7 -8.5 [lindex $high_bar 0] 1.5 [lindex $high_bar 1]
rect m7 -1.5 [lindex $low_bar 0] 1.5 [lindex $high_bar 1]
rect m7 -1.5 [lindex $low_bar 0] 8.5 [lindex $low_bar 1]
rect via6 -8.5 [lindex $high_bar 0] -4.0 [lindex $high_bar 1]
rect via6 4.0 [lindex $low_bar 0] 8.5 [lindex $low_bar 1]

# Exits to the upper edge: TopMetal2 4 um (64 mA) for 14.1 mA RMS and 10.7 mA average,
# four TopVia2 cuts (40 mA)
pair m7 -15.0 [lindex $high_bar 0] -11.0 $edge_top
pair via6 -15.0 [lindex $high_bar 0] -11.0 [lindex $high_bar 1]
tag OUTP metal7 -15.0 [expr {$edge_top - 1}] -11.0 $edge_top
tag OUTN metal7 11.0 [expr {$edge_top - 1}] 15.0 $edge_top

# GATE TRACKS
# Metal2 and Metal3 of 2.4 um (9.6 mA), 1.2 um apart. Input gates: 5.5 mA RMS a side, worst
# segment three columns (4.2 mA). Cascode gates: 3.7 mA RMS, all of it from the capacitor at the
# outer end. In the crossover at x = 0 the P net runs on Metal2 and the N net on Metal3 (4.8 mA)
# for the 2.8 mA that crosses.
proc crossover {left right} {
    lassign $left l1 l2
    lassign $right r1 r2
    set cross 2.1
    rect m2 -$cross $l1 1.5 $l2
    rect m2 -1.5 [expr {min($l1, $r1)}] 1.5 [expr {max($l2, $r2)}]
    rect m2 -1.5 $r1 $cross $r2
    rect m3 -$cross $r1 1.5 $r2
    rect m3 -1.5 [expr {min($l1, $r1)}] 1.5 [expr {max($l2, $r2)}]
    rect m3 -1.5 $l1 $cross $l2
}
set cross 2.1
foreach track [list $upper_track $lower_track $cascode_high] {
    pair via2 -$row_end [lindex $track 0] -$cross [lindex $track 1]
}
pair via2 -35.3 [lindex $cascode_low 0] -$cross [lindex $cascode_low 1]
crossover $upper_track $lower_track
crossover $cascode_low $cascode_high

# CASCODE GATE NETWORK
# Each side: cap_cmim beside the rows, its bottom plate on the VSS plate, its top plate up to the
# end of the cascode gate track through 8 TopVia1 and 32 of each lower via (11.2 mA and 12.8 mA
# for 3.7 mA). The rppd runs
# from the track's end to the VG2 strap above.
place cap_cmim cascode_cap_p -40.35 6.0 0 w 23.5 l 23.5 doports 0
place cap_cmim cascode_cap_n 40.35 6.0 0 w 23.5 l 23.5 doports 0
place rppd cascode_res_p -40.0 24.4 90 w 1 l 10 bar 0 guard 0 doports 0
place rppd cascode_res_n 40.0 24.4 90 w 1 l 10 bar 0 guard 0 doports 0
pair m6 -33.5 17.0 -29.5 [expr {[lindex $cascode_low 1] + 0.5}]
foreach via {via5 via4 via3} {
    pair $via -33.3 [expr {[lindex $cascode_low 0] + 0.2}] -29.7 [expr {[lindex $cascode_low 1] - 0.2}]
}
pair m2 -35.02 [lindex $cascode_low 0] -34.42 24.7
pair m2 -45.58 24.1 -44.98 29.8
pair via2 -45.58 29.2 -44.98 29.8

# VG2 carries the resistors' DC only, Metal3 1.5 um
rect m3 -46.0 28.3 46.0 29.8
rect m3 -1.0 28.3 1.0 $edge_top
tag VG2 metal3 -1.0 [expr {$edge_top - 1}] 1.0 $edge_top

# INPUT COUPLING AND SELA BIAS
# Bottom plates rise on Metal5 of 5 um (10 mA) to the GP and GN tracks, through 40 Via3
# and Via4 cuts (16 mA), for 5.5 mA RMS. Top plates go down to INP and INN on TopMetal1 4 um.
place cap_cmim input_cap_p -19.8 -31.8 0 w 30 l 30 doports 0
place cap_cmim input_cap_n 19.8 -31.8 0 w 30 l 30 doports 0
pair m5 -14.5 -16.5 -9.5 [lindex $upper_track 1]
foreach via {via4 via3} {
    pair $via -14.3 [expr {[lindex $upper_track 0] + 0.2}] -9.7 [expr {[lindex $upper_track 1] - 0.2}]
}
pair m6 -21.8 $edge_bottom -17.8 -46.0
tag INP metal6 -21.8 $edge_bottom -17.8 [expr {$edge_bottom + 1}]
tag INN metal6 17.8 $edge_bottom 21.8 [expr {$edge_bottom + 1}]

# SelA resistors between the capacitors: upper end to the bottom plate, lower end to SELA
place rppd select_res_p -2.0 -21.0 0 w 0.5 l 6 bar 0 guard 0 doports 0
place rppd select_res_n 2.0 -21.0 0 w 0.5 l 6 bar 0 guard 0 doports 0
pair m5 -4.4 -18.4 -2.7 -17.3
pair m2 -4.2 -18.2 -1.82 -17.55
foreach via {via2 via3 via4} {
    pair $via -4.1 -18.2 -2.9 -17.55
}
rect m2 -2.2 -24.65 2.2 -23.9
rect m2 -0.4 $edge_bottom 0.4 -23.9
tag SELA metal2 -0.4 $edge_bottom 0.4 [expr {$edge_bottom + 1}]

select top cell
gds write $env(GDS_OUT)
quit -noprompt
