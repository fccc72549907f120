# ---------------------------------------------------------------------------
# aalca_fb.tcl: feedback network layout for the kit's Magic
# ---------------------------------------------------------------------------

# A .mag left by an earlier run would load with generated subcells that were never saved.
file delete -force aalca_fb.mag
load aalca_fb
units microns

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc fmt {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

# generated cell with its bounding box centred on (cx, cy)
proc place {generator name cx cy parameters} {
    box [fmt $cx] [fmt $cy] [fmt $cx] [fmt $cy]
    magic::gencell sg13g2::$generator $name {*}$parameters
    lassign [box values] x1 y1 x2 y2
    select cell $name
    move to [fmt [expr {$cx - ($x2 - $x1) / 2.0}]] [fmt [expr {$cy - ($y2 - $y1) / 2.0}]]
    lassign [box values] x1 y1 x2 y2
    select clear
    if {abs(($x1 + $x2) / 2.0 - $cx) > 0.003 || abs(($y1 + $y2) / 2.0 - $cy) > 0.003} {
        error "$name landed at $x1 $y1 $x2 $y2, not centred on $cx $cy"
    }
}

# One-finger hv MOS, channel centred on (cx, cy), one gate pad (top or bottom), no vias.
# An NMOS cell's box is its poly, which reaches 0.19 um further on the pad's side.
proc mos {type name cx cy w l pad} {
    set top [expr {$pad eq "top"}]
    set shift 0.0
    if {$type eq "nmos"} { set shift [expr {$top ? 0.095 : -0.095}] }
    place sg13_hv_$type $name $cx [expr {$cy + $shift}] \
        [list w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0]
}

# S/D stripe centres and the gate pad's span from the channel centre
proc stripe {l}  { return [expr {$l / 2.0 + 0.19}] }
proc pad_half {l} { return [expr {$l / 2.0 - 0.02}] }
proc pad_near {w} { return [expr {$w / 2.0 + 0.14}] }
proc pad_far {w}  { return [expr {$w / 2.0 + 0.30}] }

# Vias with their landing pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}]  [expr {$y - 0.2}] [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via1   [expr {$x - 0.1}]  [expr {$y - 0.1}] [expr {$x + 0.1}]  [expr {$y + 0.1}]
}
proc via_up {lower upper cut x y} {
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via2 {x y} { via_up metal2 metal3 via2 $x $y }
proc via3 {x y} { via_up metal3 metal4 via3 $x $y }
proc via4 {x y} { via_up metal4 metal5 via4 $x $y }

# Metal1 up to Metal5 at one point
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    via4 $x $y
}

# TopVia1 (Magic's via5): 0.42 um cut, 0.1 um of Metal5 and 0.42 um of TopMetal1 around it
proc topvia1 {x y} {
    rect metal5 [expr {$x - 0.52}] [expr {$y - 0.52}] [expr {$x + 0.52}] [expr {$y + 0.52}]
    rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Substrate and well ties. The contact type draws cuts to its own edge, so it sits inside wider diffusion.
proc tie {diff cont x1 y1 x2 y2} {
    rect $diff   $x1 $y1 $x2 $y2
    rect metal1  $x1 $y1 $x2 $y2
    rect $cont   [expr {$x1 + 0.09}] [expr {$y1 + 0.09}] [expr {$x2 - 0.09}] [expr {$y2 - 0.09}]
}

# Metal under a net name; ports get their index in call order.
proc pin {name layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    if {$port} { port make }
}

# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------
# Magic draws the 18.205 um unit as 18.21 um on its 5 nm grid, alike for every unit.

set unit      18.21
set half      [expr {$unit / 2.0}]
set gap       2.4
set gap_low   3.8
set strip     4.0
set pitch     [expr {$unit + $gap}]
set plate     [expr {$half + 0.6}]
set top_plate [expr {$half - 0.2}]

# One row with Cf in the middle and two Cin units each side, in a ring of 4 um dummy MIM strips.
# The ring keeps the units' own gap on three sides. The lower gap is wider, for INN's landing.
#   d  d  d  d  d  d  d
#   d  A  A  F  A  A  d        A: C1 C2 . C3 C4 (Cin, VIN)   F: C5 (Cf, OUT)
#   d  d  d  d  d  d  d
set unit_names {C1 C2 C5 C3 C4}
for {set k 0} {$k < 5} {incr k} {
    set unit_x($k) [expr {($k - 2) * $pitch}]
    place cap_cmim [lindex $unit_names $k] $unit_x($k) 0.0 [list w 18.205 l 18.205]
}

set ring_top  [expr {$half + $gap + $strip / 2.0}]
set ring_low  [expr {-($half + $gap_low + $strip / 2.0)}]
set ring_side [expr {$unit_x(4) + $half + $gap + $strip / 2.0}]
for {set k 0} {$k < 5} {incr k} {
    place cap_cmim DT$k $unit_x($k) $ring_top [list w $unit l $strip]
    place cap_cmim DL$k $unit_x($k) $ring_low [list w $unit l $strip]
}
set side_top [expr {$ring_top - $strip / 2.0 - $gap}]
set side_low [expr {$ring_low + $strip / 2.0 + $gap}]
set side_y   [expr {($side_top + $side_low) / 2.0}]
foreach {name x} [list W [expr {-$ring_side}] E $ring_side] {
    place cap_cmim DS$name $x $side_y [list w $strip l [expr {$side_top - $side_low}]]
    place cap_cmim DT$name $x $ring_top [list w $strip l $strip]
    place cap_cmim DL$name $x $ring_low [list w $strip l $strip]
}

# ---------------------------------------------------------------------------
# Ring ties (VSS)
# ---------------------------------------------------------------------------
# Each gap of the ring gets Metal5 and TopMetal1 bridges and a TopVia1, except the
# two gaps where VIN leaves the array, which only TopMetal1 crosses.

set bridge_half [expr {$gap / 2.0 + 0.6}]
set row_gaps {}
for {set k 0} {$k < 6} {incr k} {
    lappend row_gaps [expr {-$ring_side + $strip / 2.0 + $gap / 2.0 + $k * $pitch}]
}
set vin_gaps [list [lindex $row_gaps 1] [lindex $row_gaps 4]]

foreach y [list $ring_top $ring_low] {
    foreach x $row_gaps {
        rect metal6 [expr {$x - $gap / 2.0 - 0.2}] [expr {$y - $strip / 2.0 + 0.2}] \
            [expr {$x + $gap / 2.0 + 0.2}] [expr {$y + $strip / 2.0 - 0.2}]
        if {$y == $ring_top && [lsearch -real $vin_gaps $x] >= 0} continue
        rect metal5 [expr {$x - $bridge_half}] [expr {$y - $strip / 2.0 - 0.6}] \
            [expr {$x + $bridge_half}] [expr {$y + $strip / 2.0 + 0.6}]
        topvia1 $x $y
    }
}

# side gaps
foreach x [list [expr {-$ring_side}] $ring_side] {
    foreach y [list [expr {$side_top + $gap / 2.0}] [expr {$side_low - $gap / 2.0}]] {
        rect metal6 [expr {$x - $strip / 2.0 + 0.2}] [expr {$y - $gap / 2.0 - 0.2}] \
            [expr {$x + $strip / 2.0 - 0.2}] [expr {$y + $gap / 2.0 + 0.2}]
        rect metal5 [expr {$x - $strip / 2.0 - 0.6}] [expr {$y - $bridge_half}] \
            [expr {$x + $strip / 2.0 + 0.6}] [expr {$y + $bridge_half}]
        topvia1 $x $y
    }
}

# ---------------------------------------------------------------------------
# VIN: Cin bottom plates
# ---------------------------------------------------------------------------
# C1-C2 and C3-C4 are bridged above the INN straps, then leave through the ring to a bus.

set vin_bus_y [expr {$ring_top + $strip / 2.0 + 0.6 + 0.6 + 0.5}]
foreach x $vin_gaps {
    rect metal5 [expr {$x - $bridge_half}] 2.5 [expr {$x + $bridge_half}] $plate
    rect metal5 [expr {$x - 0.3}] $plate [expr {$x + 0.3}] [expr {$vin_bus_y + 0.5}]
}
set vin_left  [expr {[lindex $vin_gaps 0] - 0.3}]
set vin_right [expr {[lindex $vin_gaps 1] + 0.3}]

# ---------------------------------------------------------------------------
# INN: top plates
# ---------------------------------------------------------------------------

# straps across the four gaps of the row
for {set k 0} {$k < 4} {incr k} {
    set x1 [expr {$unit_x($k) + $top_plate - 0.5}]
    set x2 [expr {$unit_x([expr {$k + 1}]) - $top_plate + 0.5}]
    rect metal6 $x1 -1.5 $x2 1.5
}

# Stubs on the outer sides of C1 and C4, so that every unit's plate edge carries two strap ends.
rect metal6 [expr {$unit_x(0) - $top_plate - 1.0}] -1.5 [expr {$unit_x(0) - $top_plate + 0.5}] 1.5
rect metal6 [expr {$unit_x(4) + $top_plate - 0.5}] -1.5 [expr {$unit_x(4) + $top_plate + 1.0}] 1.5

# ---------------------------------------------------------------------------
# Reset switch, under the dummy below Cf
# ---------------------------------------------------------------------------
# M2 (PMOS) left of M1, M3 right of M1 with their thick oxide merged.
# OUT on M2's right and M1's left strip, INN on every strip further right and on M2's left.

set switch_y  [expr {$ring_low - 0.3}]
set m1_x      -1.5
set m3_x      [expr {$m1_x + 1.6}]
set m2_x      [expr {$m1_x - 2.6}]
set m2_tap_x  [expr {$m1_x - 4.8}]

mos nmos M1 $m1_x $switch_y 2.5 0.45 bottom
mos nmos M3 $m3_x $switch_y 2.2 0.45 bottom
mos pmos M2 $m2_x $switch_y 0.3 0.4 bottom

# M2's well and its VDD tie
rect nwell [expr {$m1_x - 5.6}] [expr {$switch_y - 1.5}] [expr {$m1_x - 1.44}] [expr {$switch_y + 1.5}]
tie hvnsd hvnsc [expr {$m2_tap_x - 0.17}] [expr {$switch_y - 0.8}] [expr {$m2_tap_x + 0.17}] [expr {$switch_y + 0.8}]

# OUT: M2 right strip to M1 left strip
set m2_s [stripe 0.4]
rect metal1 [expr {$m2_x + $m2_s - 0.13}] [expr {$switch_y - 0.08}] [expr {$m1_x - [stripe 0.45] + 0.13}] [expr {$switch_y + 0.25}]

# INN comb: M1 right strip, both strips of M3
set comb_y [expr {$switch_y + 1.85}]
foreach x [list [expr {$m1_x + [stripe 0.45]}] [expr {$m3_x - [stripe 0.45]}] [expr {$m3_x + [stripe 0.45]}]] {
    rect metal1 [expr {$x - 0.13}] [expr {$switch_y + 1.0}] [expr {$x + 0.13}] [expr {$comb_y + 0.15}]
}
rect metal1 [expr {$m1_x + [stripe 0.45] - 0.13}] [expr {$comb_y - 0.15}] [expr {$m3_x + [stripe 0.45] + 0.13}] [expr {$comb_y + 0.15}]

# M2's left strip, lengthened to Metal1's minimum area
set m2_inn_x [expr {$m2_x - $m2_s}]
rect metal1 [expr {$m2_inn_x - 0.13}] [expr {$switch_y - 0.08}] [expr {$m2_inn_x + 0.13}] [expr {$switch_y + 0.65}]
via1 $m2_inn_x [expr {$switch_y + 0.45}]

# INN landing: TopMetal1 tab from Cf's plate, TopVia1 below Cf's bottom plate, vias down to the comb
set inn_x   [expr {$m1_x + 1.2}]
set inn_y   [expr {-$plate - 0.3 - 0.52}]
set inn_m2y [expr {$comb_y + 1.2}]

# Every unit carries the same tab and TopVia1, so that each plate sees the landing's fringe.
# On Cf alone the landing adds 0.36 fF, which reads as 0.07% of the gain ratio.
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$unit_x($k) + $inn_x}]
    rect metal6 [expr {$x - 0.85}] [expr {$inn_y - 0.85}] [expr {$x + 0.85}] [expr {-$top_plate + 0.5}]
    topvia1 $x $inn_y
}
stack $inn_x $inn_y
rect metal1 [expr {$inn_x - 0.15}] [expr {$comb_y - 0.15}] [expr {$inn_x + 0.15}] $inn_y
via1 $inn_x $inn_m2y
rect metal2 [expr {$m2_inn_x - 0.2}] [expr {$inn_m2y - 0.2}] [expr {$inn_x + 0.2}] [expr {$inn_m2y + 0.2}]
rect metal2 [expr {$m2_inn_x - 0.2}] [expr {$switch_y + 0.45}] [expr {$m2_inn_x + 0.2}] [expr {$inn_m2y + 0.2}]

# OUT landing: Metal5 tab from Cf's bottom plate, vias down to the M2-M1 link
set out_x  [expr {$m1_x - 1.3}]
set out_y  [expr {-$plate - 1.5}]
rect metal5 [expr {$out_x - 0.5}] [expr {$out_y - 0.4}] [expr {$out_x + 0.5}] [expr {-$plate + 0.3}]
via4 $out_x $out_y
via3 $out_x $out_y
rect metal3 [expr {$out_x - 0.2}] [expr {$switch_y + 0.085}] [expr {$out_x + 0.2}] $out_y
via2 $out_x [expr {$switch_y + 0.085}]
via1 $out_x [expr {$switch_y + 0.085}]

# gates: RSTS on M1, RSTQ on M2 and M3
set rstq_y [expr {$switch_y - 2.3}]
set rsts_y [expr {$switch_y - 3.2}]
rect metal1 [expr {$m1_x - 0.205}] [expr {$rsts_y - 0.2}] [expr {$m1_x + 0.205}] [expr {$switch_y - [pad_near 2.5]}]
via1 $m1_x $rsts_y
rect metal1 [expr {$m3_x - 0.205}] [expr {$rstq_y - 0.2}] [expr {$m3_x + 0.205}] [expr {$switch_y - [pad_near 2.2]}]
via1 $m3_x $rstq_y
rect metal1 [expr {$m2_x - 0.18}] [expr {$rstq_y - 0.2}] [expr {$m2_x + 0.18}] [expr {$switch_y - [pad_near 0.3]}]
via1 $m2_x $rstq_y

# ---------------------------------------------------------------------------
# Rows below the ring
# ---------------------------------------------------------------------------

set tap_y    -19.4
set nmos_y   -21.7
set pmos_y   -24.8
set input_y  -23.0
set vdd_tap  -27.6
set vdd_y    -28.9
set vq_y     -27.9
set diode_y  -23.2

# ptap strip: VSS of the switch, inverters and diodes
set tap_left  -52.0
set tap_right 26.0
tie hvpsd hvpsc $tap_left [expr {$tap_y - 0.3}] $tap_right [expr {$tap_y + 0.3}]

# ring to the strip
foreach x [lrange $row_gaps 1 3] {
    set y [expr {$ring_low - $strip / 2.0 - 0.3}]
    stack $x $y
    rect metal1 [expr {$x - 0.15}] $tap_y [expr {$x + 0.15}] $y
}

# ---------------------------------------------------------------------------
# Sharpening chain and quiet inverter
# ---------------------------------------------------------------------------
# RST -> RSTB1 -> RST2 -> RSTB3 -> RSTS -> RSTQ, left to right.
# Each inverter has its source on the left strip and its output on the right one.

set chain_x {-13.0 -10.0 -7.0 -4.0 1.4}
set chain_n {M4 M9 M11 M13 M15}
set chain_p {M5 M10 M12 M14 M16}
set chain_out {RSTB1 RST2 RSTB3 RSTS RSTQ}

for {set i 0} {$i < 5} {incr i} {
    set x [lindex $chain_x $i]
    mos nmos [lindex $chain_n $i] $x $nmos_y 1 0.45 bottom
    mos pmos [lindex $chain_p $i] $x $pmos_y 2 0.4 top

    # gate link, input on a jog to the left
    rect metal1 [expr {$x - 0.2}] [expr {$pmos_y + [pad_near 2]}] [expr {$x + 0.2}] [expr {$nmos_y - [pad_near 1]}]
    rect metal1 [expr {$x - 0.8}] [expr {$input_y - 0.2}] $x [expr {$input_y + 0.2}]
    via1 [expr {$x - 0.6}] $input_y

    # sources to the strips
    set ns [expr {$x - [stripe 0.45]}]
    set ps [expr {$x - [stripe 0.4]}]
    rect metal1 [expr {$ns - 0.13}] $nmos_y [expr {$ns + 0.13}] $tap_y
    set rail [expr {$i < 4 ? $vdd_tap : $vq_y}]
    rect metal1 [expr {$ps - 0.13}] $rail [expr {$ps + 0.13}] $pmos_y

    # output
    set nd [expr {$x + [stripe 0.45]}]
    set pd [expr {$x + [stripe 0.4]}]
    via1 $nd $nmos_y
    via1 $pd $pmos_y
    rect metal2 [expr {$pd - 0.2}] [expr {$pmos_y - 0.2}] [expr {$nd + 0.2}] [expr {$nmos_y + 0.2}]
    if {$i < 4} {
        set next [expr {[lindex $chain_x [expr {$i + 1}]] - 0.6}]
        rect metal2 [expr {$pd - 0.2}] [expr {$input_y - 0.2}] $next [expr {$input_y + 0.2}]
    }
}

# VDD well and tie of the chain
rect nwell -14.8 [expr {$vdd_tap - 0.8}] -2.6 -23.0
tie hvnsd hvnsc -14.0 [expr {$vdd_tap - 0.17}] -3.4 [expr {$vdd_tap + 0.17}]

# VQ well and tie of the quiet inverter
set quiet_x  [lindex $chain_x 4]
set vq_tap_x [expr {$quiet_x + 2.3}]
rect nwell [expr {$quiet_x - 1.6}] [expr {$vdd_tap - 0.8}] [expr {$vq_tap_x + 0.8}] -23.0
tie hvnsd hvnsc [expr {$vq_tap_x - 0.17}] [expr {$pmos_y - 1.0}] [expr {$vq_tap_x + 0.17}] [expr {$pmos_y + 1.0}]

# RSTS up to M1's gate
rect metal2 [expr {$m1_x - 0.2}] [expr {$input_y - 0.2}] [expr {$m1_x + 0.2}] [expr {$rsts_y + 0.2}]

# RSTQ up to M2's and M3's gates
set rstq_x [expr {$quiet_x + [stripe 0.45]}]
rect metal2 [expr {$rstq_x - 0.2}] $nmos_y [expr {$rstq_x + 0.2}] [expr {$rstq_y + 0.2}]
rect metal2 [expr {$m2_x - 0.2}] [expr {$rstq_y - 0.2}] [expr {$rstq_x + 0.2}] [expr {$rstq_y + 0.2}]

# ---------------------------------------------------------------------------
# Quiet rail: diodes, C6, R1
# ---------------------------------------------------------------------------

# diodes M17-M19, VQ at the left, VSS at the right
set diode_x {6.2 9.4 12.6}
set diode_n {M17 M18 M19}
for {set i 0} {$i < 3} {incr i} {
    set x [lindex $diode_x $i]
    mos nmos [lindex $diode_n $i] $x $diode_y 4 1 bottom

    # gate to drain
    rect metal1 [expr {$x - [stripe 1] - 0.13}] [expr {$diode_y - [pad_far 4]}] [expr {$x + 0.2}] [expr {$diode_y - 1.8}]
    if {$i < 2} {
        set next [lindex $diode_x [expr {$i + 1}]]
        rect metal1 [expr {$x + [stripe 1] - 0.13}] [expr {$diode_y - 0.2}] [expr {$next - [stripe 1] + 0.13}] [expr {$diode_y + 0.2}]
    }
}
set vss_x [expr {[lindex $diode_x 2] + [stripe 1]}]
rect metal1 [expr {$vss_x - 0.13}] $diode_y [expr {$vss_x + 0.13}] $tap_y

# C6, VQ on its top plate
set c6_x 20.0
set c6_y -24.6
place cap_cmim C6 $c6_x $c6_y [list w 11.5 l 11.5]
set c6_plate [expr {11.5 / 2.0 + 0.6}]

# bottom plate to the strip
set c6_vss_x [expr {$c6_x - $c6_plate + 0.3}]
set c6_vss_y [expr {$c6_y + $c6_plate - 0.3}]
stack $c6_vss_x $c6_vss_y
rect metal1 [expr {$c6_vss_x - 0.15}] $tap_y [expr {$c6_vss_x + 0.15}] $c6_vss_y

# top plate out to the right, down to Metal3
set c6_vq_x [expr {$c6_x + $c6_plate + 0.3 + 0.52}]
set c6_vq_y [expr {$c6_y - 3.0}]
rect metal6 [expr {$c6_x + 11.5 / 2.0 - 0.7}] [expr {$c6_vq_y - 0.85}] [expr {$c6_vq_x + 0.85}] [expr {$c6_vq_y + 0.85}]
topvia1 $c6_vq_x $c6_vq_y
via4 $c6_vq_x $c6_vq_y
via3 $c6_vq_x $c6_vq_y
rect metal3 [expr {$c6_vq_x - 0.2}] [expr {$vq_y - 0.2}] [expr {$c6_vq_x + 0.2}] $c6_vq_y

# R1: 30 rhigh segments of 10 um in series, both ends at the bottom
set r1_segments 30
set r1_length   10.0
set r1_pitch    0.98
set r1_width    [expr {$r1_segments * $r1_pitch - 0.48}]
set r1_x        [expr {28.3 + $r1_width / 2.0}]
set r1_y        -24.8
place rhigh R1 $r1_x $r1_y [list w 0.5 l $r1_length m 1 nx $r1_segments bar 0 guard 0 vias 0]
set head_top [expr {$r1_y + $r1_length / 2.0 + 0.24}]
set head_low [expr {$r1_y - $r1_length / 2.0 - 0.24}]
for {set i 0} {$i < $r1_segments} {incr i} {
    set segment($i) [expr {$r1_x + ($i - ($r1_segments - 1) / 2.0) * $r1_pitch}]
}

# S0 S1 ... S29: S0-S1 on top, S1-S2 below, and so on
for {set i 0} {$i < $r1_segments - 1} {incr i} {
    set y [expr {$i % 2 ? $head_low : $head_top}]
    rect metal1 [expr {$segment($i) - 0.23}] [expr {$y - 0.145}] [expr {$segment([expr {$i + 1}]) + 0.23}] [expr {$y + 0.145}]
}

# VQ end (S0), VDD end (S29)
set r1_vq  $segment(0)
set r1_vdd $segment([expr {$r1_segments - 1}])
via1 $r1_vq $head_low
via2 $r1_vq $head_low
rect metal3 [expr {$c6_vq_x - 0.2}] [expr {$head_low - 0.2}] [expr {$r1_vq + 0.2}] [expr {$head_low + 0.2}]
rect metal3 [expr {$c6_vq_x - 0.2}] [expr {$head_low - 0.2}] [expr {$c6_vq_x + 0.2}] $vq_y
via1 $r1_vdd $head_low
rect metal2 [expr {$r1_vdd - 0.2}] $head_low [expr {$r1_vdd + 0.2}] $vdd_y

# ---------------------------------------------------------------------------
# VQ and VDD routes
# ---------------------------------------------------------------------------

# VQ: M16 source and its tie, M17 drain, C6, R1
set m16_source [expr {$quiet_x - [stripe 0.4]}]
rect metal1 [expr {$m16_source - 0.13}] [expr {$vq_y - 0.2}] [expr {$vq_tap_x + 0.17}] [expr {$vq_y + 0.2}]
rect metal1 [expr {$vq_tap_x - 0.17}] [expr {$vq_y - 0.2}] [expr {$vq_tap_x + 0.17}] [expr {$pmos_y - 1.0}]
set m17_drain [expr {[lindex $diode_x 0] - [stripe 1]}]
rect metal1 [expr {$m17_drain - 0.13}] [expr {$vq_y - 0.2}] [expr {$m17_drain + 0.13}] [expr {$diode_y - 1.8}]
foreach x [list $vq_tap_x $m17_drain] {
    via1 $x $vq_y
    via2 $x $vq_y
}
rect metal3 [expr {$vq_tap_x - 0.2}] [expr {$vq_y - 0.2}] [expr {$c6_vq_x + 0.2}] [expr {$vq_y + 0.2}]

# VDD: the chain's tie, M2's tie, R1
rect metal2 -14.2 [expr {$vdd_y - 0.3}] [expr {$r1_vdd + 0.2}] [expr {$vdd_y + 0.3}]
via1 -11.9 $vdd_tap
rect metal2 -12.1 $vdd_y -11.7 $vdd_tap
via1 $m2_tap_x $switch_y
via2 $m2_tap_x $switch_y
via2 $m2_tap_x $vdd_y
rect metal3 [expr {$m2_tap_x - 0.2}] $vdd_y [expr {$m2_tap_x + 0.2}] $switch_y

# ---------------------------------------------------------------------------
# Net names
# ---------------------------------------------------------------------------

# ports in the schematic's order
set rst_x [expr {[lindex $chain_x 0] - 3.0}]
pin VDD metal2 -14.2 [expr {$vdd_y - 0.3}] -12.2 [expr {$vdd_y + 0.3}] 1
pin VSS metal1 $tap_left [expr {$tap_y - 0.25}] [expr {$tap_left + 2.0}] [expr {$tap_y + 0.25}] 1
pin VIN metal5 $vin_left $vin_bus_y [expr {$vin_left + 2.0}] [expr {$vin_bus_y + 0.5}] 1
rect metal5 $vin_left [expr {$vin_bus_y - 0.5}] $vin_right [expr {$vin_bus_y + 0.5}]
pin INN metal6 [expr {$top_plate - 0.5}] -1.5 [expr {$pitch - $top_plate + 0.5}] 1.5 1
pin OUT metal5 [expr {$out_x - 0.5}] [expr {$out_y - 0.4}] [expr {$out_x + 0.5}] [expr {-$plate + 0.3}] 1
pin RST metal2 $rst_x [expr {$input_y - 0.2}] [expr {[lindex $chain_x 0] - 0.6}] [expr {$input_y + 0.2}] 1

# inner nets
set k 0
foreach net $chain_out {
    set x [expr {[lindex $chain_x $k] + [stripe 0.45]}]
    pin $net metal2 [expr {$x - 0.2}] [expr {$nmos_y - 0.2}] [expr {$x + 0.2}] [expr {$nmos_y + 0.2}]
    incr k
}
pin VQ  metal3 [expr {$vq_tap_x + 1.0}] [expr {$vq_y - 0.2}] [expr {$vq_tap_x + 2.0}] [expr {$vq_y + 0.2}]
pin VD2 metal1 [expr {[lindex $diode_x 0] + 0.6}] [expr {$diode_y - 0.2}] [expr {[lindex $diode_x 0] + 0.8}] [expr {$diode_y + 0.2}]
pin VD3 metal1 [expr {[lindex $diode_x 1] + 0.6}] [expr {$diode_y - 0.2}] [expr {[lindex $diode_x 1] + 0.8}] [expr {$diode_y + 0.2}]

save aalca_fb
gds write aalca_fb.gds
quit -noprompt
