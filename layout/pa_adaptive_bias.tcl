load pa_adaptive_bias -silent
snap internal

# V2 comes from the follower tap at about 1.12 V (tt) and VB0 sits near 0.6 V. RPU (about
# 5.3 kohm) then carries at most V2 / RPU = 0.21 mA and RRET (about 3.6 kohm) at most
# (V2 - VB0) / RRET = 0.15 mA. Cell A takes SelA through resistors into MOS gates and draws no
# steady current, so M2 sources at most RRET's current plus M3's peak of about 40 uA (ss_hot),
# under 0.2 mA. A Metal2 to Metal4 strap of minimum width and two via cuts carries that
# (2 mA/um, 0.4 mA a cut). The wide straps are for resistance and matching, not current density.

# RESISTORS
# Each runs along its own lane with room for four times its length, so that only these numbers
# change when the values do.
set rpu_w 0.5
set rpu_l 10.0            ;# lane for 40 um
set rret_w 1.0
set rret_l 12.9           ;# lane for 17.2 um

# DIMENSIONS
set cell_width 92.0
set cell_height 59.0
set xc [expr {$cell_width / 2.0}]

set y_detector 16.0       ;# M1 row
set y_middle 33.0         ;# CENV, RPU, RRET and M3
set y_m2 49.5

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Places a generator device with its outline centred on (x, y).
proc device {type name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
}

# Places an rppd along x with its right contact head centred on (x, y), and returns the x of
# its left head. Each head gets a Metal2 tab upwards with two Via2 cuts at its end.
proc resistor {name x y w l} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    set centre [expr {$x - $l / 2.0 - 0.24}]
    move to [expr {$centre - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    set left [expr {$centre - $l / 2.0 - 0.24}]
    foreach head [list $left $x] {
        rect m2 [expr {$head - 0.3}] [expr {$y - $w / 2.0 + 0.07}] [expr {$head + 0.3}] [expr {$y + $w / 2.0 + 1.1}]
        rect via2 [expr {$head - 0.3}] [expr {$y + $w / 2.0 + 0.2}] [expr {$head + 0.3}] [expr {$y + $w / 2.0 + 1.1}]
    }
    return $left
}

# Stacked vias from Metal1 up to the named via over one rectangle
proc stack {top x1 y1 x2 y2} {
    set vias {via1 via2 via3 via4}
    foreach via [lrange $vias 0 [lsearch $vias $top]] {
        rect $via $x1 $y1 $x2 $y2
    }
}

# DETECTOR
# A B B A row of 5 um halves, each device's source and drain the same way round, and a dummy
# at each end. Sources on a Metal3 strap below, drains (G2) on one above, gates up to the DP and
# DN tracks.
set order {D A B B A D}
set pitch 1.67            ;# ThickGateOx of neighbours abuts
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$xc + ($k - 2.5) * $pitch}]
    set side [lindex $order $k]
    device sg13_hv_nmos m1[string tolower $side]$k $x $y_detector w 5 l 0.45 nf 1 topc 1 botc 0 guard 0 \
        viasrc +90 viadrn +90
    if {$side eq "D"} {
        # Dummy: gate and both stripes joined in Metal1 at the top, stripes down to VSS
        rect m1 [expr {$x - 0.565}] [expr {$y_detector + 1.9}] [expr {$x + 0.565}] [expr {$y_detector + 2.635}]
        rect m2 [expr {$x - 0.2}] [expr {$y_detector + 2.48}] [expr {$x + 0.2}] [expr {$y_detector + 2.9}]
        foreach stripe {-0.415 0.415} {
            rect via2 [expr {$x + $stripe - 0.1}] [expr {$y_detector - 2.2}] [expr {$x + $stripe + 0.1}] [expr {$y_detector - 0.7}]
        }
        continue
    }
    rect via2 [expr {$x + 0.315}] [expr {$y_detector - 2.2}] [expr {$x + 0.515}] [expr {$y_detector - 0.7}]
    rect via2 [expr {$x - 0.515}] [expr {$y_detector + 0.3}] [expr {$x - 0.315}] [expr {$y_detector + 1.7}]
    set track [expr {$side eq "A" ? 22.4 : 23.8}]
    rect m2 [expr {$x - 0.15}] [expr {$y_detector + 2.48}] [expr {$x + 0.15}] [expr {$track + 0.8}]
    rect via2 [expr {$x - 0.15}] [expr {$track + 0.1}] [expr {$x + 0.15}] [expr {$track + 0.7}]
}
rect m3 40.0 [expr {$y_detector - 2.3}] 51.0 [expr {$y_detector - 0.6}]
rect m3 42.8 [expr {$y_detector + 0.2}] 51.5 [expr {$y_detector + 1.8}]

# VSS from the source strap down to the ring
rect via2 40.05 [expr {$y_detector - 2.2}] 40.95 [expr {$y_detector - 0.7}]
rect m2 40.0 1.2 41.0 [expr {$y_detector - 0.6}]
rect m1 40.0 0.2 41.0 2.0
rect via1 40.05 1.25 40.95 1.9

# Coupling capacitors and bias resistors, mirrored about the centre
set res_y 12.54
set cap_y 6.6
foreach {side cap_x res_x track_low track_high tab_x1 tab_x2} {
    P 6.6 14.0 22.4 23.2 8.95 12.0
    N 85.4 78.0 23.8 24.6 80.0 83.05
} {
    device cap_cmim cd[string tolower $side] $cap_x $cap_y w 4 l 4
    device rppd rd[string tolower $side] $res_x $res_y w 0.5 l 20 bar 0 guard 0

    # Bottom plate to the gate track on Metal4
    set riser_x1 [expr {$side eq "P" ? 10.4 : 80.1}]
    rect m5 $tab_x1 4.25 $tab_x2 8.95
    rect via4 [expr {$riser_x1 + 0.1}] 4.4 [expr {$riser_x1 + 1.4}] 8.8
    rect m4 $riser_x1 4.1 [expr {$riser_x1 + 1.5}] $track_high
    rect via3 [expr {$riser_x1 + 0.1}] [expr {$track_low + 0.1}] [expr {$riser_x1 + 1.4}] [expr {$track_high - 0.1}]

    # Resistor: upper end to the gate track, lower end to V1
    rect m2 [expr {$res_x - 0.18}] [expr {$res_y + 10.055}] [expr {$res_x + 0.18}] $track_high
    rect via2 [expr {$res_x - 0.18}] [expr {$track_low + 0.1}] [expr {$res_x + 0.18}] [expr {$track_high - 0.1}]
    rect m2 [expr {$res_x - 0.25}] [expr {$res_y - 10.54}] [expr {$res_x + 0.25}] [expr {$res_y - 9.94}]
    rect via2 [expr {$res_x - 0.18}] [expr {$res_y - 10.425}] [expr {$res_x + 0.18}] [expr {$res_y - 10.055}]
}
# DP and DN tracks of equal length, each stopping short of the other side's resistor and riser,
# so that the risers from the lanes below cross both
rect m3 10.4 22.4 77.0 23.2   ;# DP
rect m3 15.0 23.8 81.6 24.6   ;# DN
rect m3 13.6 2.0 78.4 2.6     ;# V1
rect m3 [expr {$xc - 0.5}] 0 [expr {$xc + 0.5}] 2.6

# Top plates to the inputs at the lower edge
rect m6 5.0 0 8.2 6.0
rect m6 83.8 0 87.0 6.0

# G2
# One Metal4 riser from RPU's lane past the detector's drains to CENV and M2's gate bar
set y_rpu 9.0
rect via3 50.2 [expr {$y_detector + 0.3}] 51.4 [expr {$y_detector + 1.7}]
rect m4 50.1 [expr {$y_rpu + 0.3}] 51.5 43.6

# RPU: left end to G2, right end to the V2 riser
set rpu_left [resistor rpu 60.0 $y_rpu $rpu_w $rpu_l]
set tab_low [expr {$y_rpu + $rpu_w / 2.0 + 0.2}]
set tab_high [expr {$y_rpu + $rpu_w / 2.0 + 1.1}]
rect m3 [expr {min($rpu_left - 0.3, 50.1)}] $tab_low 51.5 $tab_high
rect via3 50.2 $tab_low 51.4 $tab_high
rect m3 53.5 $tab_low 60.3 $tab_high
rect via3 53.6 $tab_low 54.9 $tab_high

# CENV bottom plate to the ring on the left, top plate to the riser
device cap_cmim cenv 40.0 $y_middle w 10 l 10
rect m6 44.8 30.4 52.2 33.6
rect m5 50.0 30.9 51.6 33.1
rect via5 50.3 31.3 51.3 32.7
rect via4 50.2 31.1 51.4 32.9
rect m5 1.2 29.0 34.4 31.0
stack via4 1.2 29.1 2.0 30.9
rect m1 0.2 29.0 2.0 31.0

# SELA RETURN AND DISCHARGE
# RRET in its lane below the detector: left end to SELA, right end to VB0
set y_rret 5.0
set rret_left [resistor rret 71.0 $y_rret $rret_w $rret_l]
set tab_low [expr {$y_rret + $rret_w / 2.0 + 0.2}]
set tab_high [expr {$y_rret + $rret_w / 2.0 + 1.1}]
rect m3 [expr {min($rret_left - 0.3, 66.0)}] $tab_low 67.5 $tab_high
rect via3 66.1 $tab_low 67.4 $tab_high
rect m3 69.0 $tab_low 71.3 $tab_high
rect via3 69.1 $tab_low 70.4 $tab_high

# M3 in its own n-well: source (SELA) on the left stripe, drain and the well's ring (VB0) on
# the right one, each on its own Metal3 strap, gate bar to VSS.
set x 62.0
device sg13_hv_pmos m3 $x $y_middle w 2 l 0.45 nf 1 guard 1 conn_gates 1 viasrc 80 viadrn 80
rect via2 [expr {$x - 0.515}] [expr {$y_middle + 0.1}] [expr {$x - 0.315}] [expr {$y_middle + 0.75}]
rect via2 [expr {$x + 0.315}] [expr {$y_middle - 0.75}] [expr {$x + 0.515}] [expr {$y_middle - 0.2}]

# VB0: drain, ring and the riser down to RRET
rect m1 [expr {$x + 0.845}] [expr {$y_middle - 1.3}] [expr {$x + 1.6}] [expr {$y_middle - 0.35}]
rect via1 [expr {$x + 1.1}] [expr {$y_middle - 1.25}] [expr {$x + 1.55}] [expr {$y_middle - 0.4}]
rect via2 [expr {$x + 1.1}] [expr {$y_middle - 1.25}] [expr {$x + 1.55}] [expr {$y_middle - 0.4}]
rect m3 [expr {$x + 0.265}] [expr {$y_middle - 1.4}] 70.5 [expr {$y_middle - 0.15}]
rect via3 69.1 [expr {$y_middle - 1.3}] 70.4 [expr {$y_middle - 0.3}]
rect m4 69.0 [expr {$y_rret + 0.3}] 70.5 $cell_height

# SELA: source and the riser down to RRET
rect m3 [expr {$x - 0.565}] [expr {$y_middle + 0.1}] 67.5 [expr {$y_middle + 1.4}]
rect via3 66.1 [expr {$y_middle + 0.2}] 67.4 [expr {$y_middle + 1.3}]
rect m4 66.0 [expr {$y_rret + 0.3}] 67.5 $cell_height

# Gate bar to VSS on a Metal3 bus to the ring on the right
rect m2 [expr {$x - 0.5}] [expr {$y_middle + 1.1}] [expr {$x + 0.5}] 40.8
rect via2 [expr {$x - 0.5}] 40.0 [expr {$x + 0.5}] 40.8
rect m3 [expr {$x - 0.5}] 40.0 91.8 40.8
stack via2 90.0 40.05 90.8 40.75
rect m1 89.8 40.0 91.8 40.8

# M2
# 50 fingers of 10 um in one n-well. Even stripes are drains (SELA), odd ones sources (V2),
# each set on its own Metal3 strap. The lower gate bar takes G2.
set m2_fingers 50
set m2_half [expr {0.83 * $m2_fingers / 2.0}]
device sg13_hv_pmos m2 $xc $y_m2 w 10 l 0.45 nf $m2_fingers guard 1 conn_gates 1 viasrc 80 viadrn 80
for {set j [expr {-$m2_fingers / 2}]} {$j <= $m2_fingers / 2} {incr j} {
    set left [expr {$xc + 0.83 * $j - 0.1}]
    if {$j % 2 == 0} {
        rect via2 $left [expr {$y_m2 - 3.8}] [expr {$left + 0.2}] [expr {$y_m2 - 0.6}]
    } else {
        rect via2 $left [expr {$y_m2 + 0.6}] [expr {$left + 0.2}] [expr {$y_m2 + 3.8}]
    }
}
set strap_left [expr {$xc - $m2_half - 0.1}]
set strap_right [expr {$xc + $m2_half + 0.1}]
# The drain strap runs out to the SELA riser on both sides to stay symmetric.
rect m3 [expr {$xc - 21.5}] [expr {$y_m2 - 3.9}] [expr {$xc + 21.5}] [expr {$y_m2 - 0.5}]
rect m3 $strap_left [expr {$y_m2 + 0.5}] $strap_right [expr {$y_m2 + 3.9}]
rect via3 66.1 [expr {$y_m2 - 3.8}] 67.4 [expr {$y_m2 - 0.6}]

# Gate bar to the G2 riser
rect m2 50.1 42.6 51.5 [expr {$y_m2 - 5.12}]
rect via2 50.2 42.7 51.4 43.5
rect m3 50.1 42.6 51.5 43.6
rect via3 50.2 42.7 51.4 43.5

# V2: RPU's right end, the sources and the well's ring, and the port
rect m4 53.5 [expr {$y_rpu + 0.3}] 55.0 $cell_height
rect via3 53.6 [expr {$y_m2 + 0.6}] 54.9 [expr {$y_m2 + 3.8}]
# The ring is widened outwards only, since its inner edge already sits at the Metal1 spacing
# of a wide line from the first stripe.
set ring_inner [expr {$m2_half + 0.43}]
foreach {left right} [list [expr {$xc - $ring_inner - 0.67}] [expr {$xc - $ring_inner}] \
        [expr {$xc + $ring_inner}] [expr {$xc + $ring_inner + 0.67}]] {
    rect m1 $left [expr {$y_m2 + 0.6}] $right [expr {$y_m2 + 3.8}]
    rect via1 [expr {$left + 0.05}] [expr {$y_m2 + 0.7}] [expr {$right - 0.12}] [expr {$y_m2 + 3.7}]
    rect via2 [expr {$left + 0.05}] [expr {$y_m2 + 0.7}] [expr {$right - 0.12}] [expr {$y_m2 + 3.7}]
    rect m3 [expr {min($left, $strap_left)}] [expr {$y_m2 + 0.5}] [expr {max($right, $strap_right)}] [expr {$y_m2 + 3.9}]
}

# SUBSTRATE TAPS
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
set ring 1.0
tap 0 0 $cell_width $ring
tap 0 [expr {$cell_height - $ring}] $cell_width $cell_height
tap 0 0 $ring $cell_height
tap [expr {$cell_width - $ring}] 0 $cell_width $cell_height

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}
port_label INP metal6 5.0 0 8.2 1.0
port_label INN metal6 83.8 0 87.0 1.0
port_label V1 metal3 [expr {$xc - 0.5}] 0 [expr {$xc + 0.5}] 1.0
port_label V2 metal4 53.5 [expr {$cell_height - 1.0}] 55.0 $cell_height
port_label VB0 metal4 69.0 [expr {$cell_height - 1.0}] 70.5 $cell_height
port_label SELA metal4 66.0 [expr {$cell_height - 1.0}] 67.5 $cell_height
port_label VSS metal1 20.0 0.2 30.0 0.8

select top cell
gds write $env(GDS_OUT)
quit -noprompt
