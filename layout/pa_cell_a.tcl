load pa_cell_a -silent
snap internal
drc off

proc rect {type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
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
# Units are um. The axis of symmetry is x = 0, the input row is centred on y = 0 and the cascode
# row on y = $cascode_y. Gate tracks are given by their centre lines.
set pitch 5.2
set cascode_y 12.7
set columns {-1.66 -0.83 0 0.83 1.66}  ;# diffusion columns of the generator's nf 4 device
set outer {-1.66 0 1.66}                ;# input sources, cascode sources (mid node)
set inner {-0.83 0.83}                  ;# input drains (mid node), cascode drains
set order {dummy p n n p p n n p dummy}
set edge_x 54.0
set edge_bottom -43.0
set edge_top 29.5
set gp_y -10.0
set gn_y -6.6
set g2n_y [expr {$cascode_y + 6.3}]
set g2p_y [expr {$cascode_y + 8.7}]

# ROW OF PAIRS
# Input devices carry their gate contact at the bottom and cascodes at the top, so the gap between
# the rows is free for the mid-node straps and the substrate tap. The cascode drains take the two
# inner columns, which keeps the junction on OUTP and OUTN small. Note that Magic extracts every
# finger as a device of its own (w 10), so each schematic copy becomes 4 devices in the netlist.
set fet {w 10 l 0.45 nf 4 guard 0 conn_gates 1 doports 0 viagate 0}
set count {p 0 n 0 dummy 0}
for {set k 0} {$k < 10} {incr k} {
    set side [lindex $order $k]
    dict incr count $side
    set index [dict get $count $side]
    set x [expr {($k - 4.5) * $pitch}]
    place sg13_hv_nmos input_${side}$index $x 0 0 {*}$fet topc 0 botc 1
    place sg13_hv_nmos cascode_${side}$index $x $cascode_y 0 {*}$fet topc 1 botc 0

    if {$side eq "dummy"} {
        # Dummies: every column to VSS, gates tied to their outer columns in Metal1
        foreach c $columns {
            rect via2 [expr {$x + $c - 0.18}] -4.6 [expr {$x + $c + 0.18}] 4.6
            rect m2 [expr {$x + $c - 0.1}] 4.9 [expr {$x + $c + 0.1}] [expr {$cascode_y - 4.9}]
        }
        foreach c {-1.66 1.66} {
            rect m1 [expr {$x + $c - 0.15}] -5.205 [expr {$x + $c + 0.15}] -4.8
            rect m1 [expr {$x + $c - 0.15}] [expr {$cascode_y + 4.8}] [expr {$x + $c + 0.15}] [expr {$cascode_y + 5.205}]
        }
        continue
    }

    # Sources to the VSS plate
    foreach c $outer {
        rect via2 [expr {$x + $c - 0.18}] -4.6 [expr {$x + $c + 0.18}] 4.6
    }

    # Mid node: input inner columns up, cascode outer columns down, 6.3 mA peak, M2 and M3 2 um
    foreach c $inner {
        rect m2 [expr {$x + $c - 0.1}] 4.9 [expr {$x + $c + 0.1}] 5.6
    }
    foreach c $outer {
        rect m2 [expr {$x + $c - 0.1}] 7.1 [expr {$x + $c + 0.1}] [expr {$cascode_y - 4.9}]
    }
    rect via2 [expr {$x - 1.85}] 5.35 [expr {$x + 1.85}] 7.35

    # Drain columns: 3.2 mA peak each, M3 to M5 0.7 um
    foreach c $inner {
        set left [expr {$x + $c - 0.35}]
        set right [expr {$x + $c + 0.35}]
        rect via2 [expr {$x + $c - 0.18}] [expr {$cascode_y - 4.6}] [expr {$x + $c + 0.18}] [expr {$cascode_y + 4.6}]
        rect via3 $left [expr {$cascode_y - 4.6}] $right [expr {$cascode_y + 4.6}]
        rect via4 $left [expr {$cascode_y - 4.6}] $right [expr {$cascode_y + 4.6}]
        if {$side eq "p"} {
            rect via5 $left [expr {$cascode_y + 1.3}] $right [expr {$cascode_y + 4.4}]
        } else {
            rect via5 $left [expr {$cascode_y - 4.35}] $right [expr {$cascode_y - 1.25}]
        }
    }

    # Gate stubs down to GP and GN, up to G2P and G2N: 2 mA peak each, M1 2 um
    set gate_y [expr {$side eq "p" ? $gp_y : $gn_y}]
    set cascode_gate_y [expr {$side eq "p" ? $g2p_y : $g2n_y}]
    rect m1 [expr {$x - 1.0}] [expr {$gate_y - 1.4}] [expr {$x + 1.0}] -5.045
    rect m1 [expr {$x - 1.0}] [expr {$cascode_y + 5.045}] [expr {$x + 1.0}] [expr {$cascode_gate_y + 0.9}]
    rect via1 [expr {$x - 0.9}] [expr {$gate_y - 1.3}] [expr {$x + 0.9}] [expr {$gate_y + 1.3}]
    rect via1 [expr {$x - 0.9}] [expr {$cascode_gate_y - 0.8}] [expr {$x + 0.9}] [expr {$cascode_gate_y + 0.8}]
}

# SUBSTRATE
# The tap between the rows keeps every device within 12 um of a tie (LU.b allows 20 um).
rect psd -48.0 5.65 48.0 7.05
rect psc -47.8 6.1 47.8 6.6
rect m1 -48.0 5.9 48.0 6.8
foreach {x1 y1 x2 y2} [list -$edge_x $edge_bottom $edge_x [expr {$edge_bottom + 1}] \
                            -$edge_x [expr {$edge_top - 1}] $edge_x $edge_top \
                            -$edge_x $edge_bottom [expr {1 - $edge_x}] $edge_top \
                            [expr {$edge_x - 1}] $edge_bottom $edge_x $edge_top] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}
rect m1 -53.0 5.9 -48.0 6.8
rect m1 48.0 5.9 53.0 6.8

# VSS PLATE
# 25 mA DC (a quarter of cell B's 75 mA plus margin), 12.5 mA to each edge. M3 and M4 9.2 um
# carry 36 mA each at 2 mA/um.
rect via3 -$edge_x -4.6 $edge_x 4.6
foreach x [list -$edge_x [expr {$edge_x - 1}]] {
    rect via1 [expr {$x + 0.2}] -4.4 [expr {$x + 0.8}] 4.4
    rect via2 [expr {$x + 0.2}] -4.4 [expr {$x + 0.8}] 4.4
}
tag VSS metal4 -$edge_x -4.6 [expr {1 - $edge_x}] 4.6
tag VSS metal4 [expr {$edge_x - 1}] -4.6 $edge_x 4.6

# DRAIN STRAPS
# 25 mA peak a side at 3.3 V and IP1dB + 3 dB (85 mA in cell B, a quarter plus margin), 12.5 mA
# RMS. TopMetal1 bars 4 um carry 60 mA at 15 mA/um; TopMetal2 risers 4 um carry 64 mA at
# 16 mA/um; 4 TopVia2 at 10 mA each. Rated at 105 C, above the junction temperature.
set bar_x [expr {3.5 * $pitch + 2.0}]
rect m6 -$bar_x [expr {$cascode_y + 0.85}] $bar_x [expr {$cascode_y + 4.85}]
rect m6 -$bar_x [expr {$cascode_y - 4.8}] $bar_x [expr {$cascode_y - 0.8}]
rect m7 -9.0 [expr {$cascode_y + 0.85}] -5.0 $edge_top
rect m7 5.0 [expr {$cascode_y - 4.8}] 9.0 $edge_top
rect via6 -9.0 [expr {$cascode_y + 0.85}] -5.0 [expr {$cascode_y + 4.85}]
rect via6 5.0 [expr {$cascode_y - 4.8}] 9.0 [expr {$cascode_y - 0.8}]
tag OUTP metal7 -9.0 [expr {$edge_top - 1}] -5.0 $edge_top
tag OUTN metal7 5.0 [expr {$edge_top - 1}] 9.0 $edge_top

# GATE TRACKS
# No DC. At 3.3 V and IP1dB + 3 dB each input coupling capacitor passes about 8 mA peak (5.7 mA
# RMS) into its gate track, so M2 3 um (6 mA at 2 mA/um). Each cascode gate passes about 5 mA
# peak (3.5 mA RMS) into its capacitor, so M2 2 um.
set track_x [expr {4.5 * $pitch}]
rect m2 -$track_x [expr {$gp_y - 1.5}] $track_x [expr {$gp_y + 1.5}]
rect m2 -$track_x [expr {$gn_y - 1.5}] $track_x [expr {$gn_y + 1.5}]
rect m2 -34.0 [expr {$g2p_y - 1.0}] $track_x [expr {$g2p_y + 1.0}]
rect m2 -$track_x [expr {$g2n_y - 1.0}] 34.0 [expr {$g2n_y + 1.0}]

# CASCODE GATE NETWORK
# Each side: cap_cmim to VSS beside its cascodes, rppd from VG2 above it.
foreach {sign side} {-1 p 1 n} {
    set cx [expr {$sign * 38.6}]
    set track [expr {$side eq "p" ? $g2p_y : $g2n_y}]
    place cap_cmim cascode_cap_$side $cx 4.9 0 w 23.5 l 23.5 doports 0
    place rppd cascode_res_$side $cx 23.6 90 w 1 l 10 bar 0 guard 0 doports 0

    # Bottom plate down to the VSS plate
    set near [expr {$sign * 25.65}]
    set far [expr {$sign * 26.45}]
    rect via4 [expr {min($near, $far)}] -4.4 [expr {max($near, $far)}] 4.4

    # Top plate to the gate track through a stack beside the capacitor, 4 TopVia1 and 16 of each via
    set stack [expr {$sign * 29.5}]
    rect m6 [expr {$stack - 1.45}] 16.0 [expr {$stack + 1.45}] [expr {$track + 1.45}]
    foreach via {via5 via4 via3 via2} {
        rect $via [expr {$stack - 1.0}] [expr {$track - 0.95}] [expr {$stack + 1.0}] [expr {$track + 0.95}]
    }

    # Resistor ends: inner to the gate track, outer to VG2
    set inner_end [expr {$cx - $sign * 5.28}]
    set outer_end [expr {$cx + $sign * 5.28}]
    rect m2 [expr {$inner_end - 0.3}] $track [expr {$inner_end + 0.3}] 23.9
    rect m2 [expr {$outer_end - 0.3}] 23.3 [expr {$outer_end + 0.3}] 28.8
    rect via2 [expr {$outer_end - 0.3}] 28.2 [expr {$outer_end + 0.3}] 28.8
}

# VG2 bias only, M3 1.5 um
rect m3 -45.0 27.8 45.0 29.3
tag VG2 metal3 -1.0 27.8 1.0 29.3

# INPUT COUPLING AND SELA BIAS
foreach {sign side track} [list -1 p $gp_y 1 n $gn_y] {
    set cx [expr {$sign * 18.6}]
    place cap_cmim input_cap_$side $cx -25.6 0 w 30 l 30 doports 0
    place rppd select_res_$side [expr {$sign * 1.4}] -16.6 0 w 0.5 l 6 bar 0 guard 0 doports 0

    # Bottom plate up to its gate track, M5 2.6 um and 25 of each via
    set stack [expr {$sign * 10.0}]
    rect m5 [expr {$stack - 1.3}] -10.5 [expr {$stack + 1.3}] [expr {$track + 1.3}]
    foreach via {via4 via3 via2} {
        rect $via [expr {$stack - 1.2}] [expr {$track - 1.2}] [expr {$stack + 1.2}] [expr {$track + 1.2}]
    }

    # Top plate down to the INP or INN port
    set port [expr {$sign * 18.6}]
    rect m6 [expr {$port - 2.0}] $edge_bottom [expr {$port + 2.0}] -39.0
    tag [expr {$side eq "p" ? "INP" : "INN"}] metal6 [expr {$port - 2.0}] $edge_bottom [expr {$port + 2.0}] [expr {$edge_bottom + 1}]

    # SelA resistor: top end to its gate track in M3, bottom end to the SELA strap
    set rx [expr {$sign * 1.4}]
    rect via2 [expr {$rx - 0.3}] -13.6 [expr {$rx + 0.3}] -13.0
    rect m3 [expr {$rx - 0.3}] -13.6 [expr {$rx + 0.3}] [expr {$track + 0.3}]
    rect via2 [expr {$rx - 0.3}] [expr {$track - 0.25}] [expr {$rx + 0.3}] [expr {$track + 0.25}]
}
rect m2 -1.8 -20.3 1.8 -19.6
rect m2 -0.4 $edge_bottom 0.4 -19.6
tag SELA metal2 -0.4 $edge_bottom 0.4 [expr {$edge_bottom + 1}]

select top cell
gds write $env(GDS_OUT)
quit -noprompt
