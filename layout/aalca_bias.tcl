# ---------------------------------------------------------------------------
# aalca_bias.tcl: constant-gm bias layout for the kit's Magic
# ---------------------------------------------------------------------------

# A .mag left by an earlier run would load with instances of generated cells that were never saved.
file delete -force aalca_bias.mag
load aalca_bias
units microns

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc fmt {value} { return [format %.3f $value] }

proc paint_box {layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

# Generated device centred on (cx, cy)
# The generator puts the corner of its boundary on the box, so the box is offset by the half sizes hw, hh.
proc place {device name cx cy hw hh parameters} {
    box [fmt [expr {$cx - $hw}]] [fmt [expr {$cy - $hh}]] [fmt [expr {$cx - $hw}]] [fmt [expr {$cy - $hh}]]
    magic::gencell sg13g2::$device $name {*}$parameters
    lassign [box values] x1 y1 x2 y2
    if {abs(($x1 + $x2) / 2.0 - $cx) > 0.003 || abs(($y1 + $y2) / 2.0 - $cy) > 0.003} {
        error "$name landed at [box values], not centred on $cx $cy"
    }
}

# One-finger MOS without the generator's Via1 and Metal2, because the Metal2 rails run over the devices
proc mos {type name cx cy w l} {
    set hw [expr {$l / 2.0 + ($type eq "nmos" ? 0.34 : 0.96)}]
    set hh [expr {$w / 2.0 + ($type eq "nmos" ? 0.37 : 0.62)}]
    place sg13_hv_$type $name $cx $cy $hw $hh \
        [list w $w l $l nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0]
}

# Strips and gate pads of one finger
proc drain  {cx l} { return [expr {$cx - $l / 2.0 - 0.19}] }
proc source {cx l} { return [expr {$cx + $l / 2.0 + 0.19}] }
proc pad_x  {l}    { return [expr {max($l / 2.0 - 0.06, 0.215)}] }
proc pad_lo {w}    { return [expr {$w / 2.0 + 0.115}] }
proc pad_hi {w}    { return [expr {$w / 2.0 + 0.325}] }

# Vias with their landing pads
proc via1 {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    paint_box metal2 [expr {$x - 0.2}]  [expr {$y - 0.2}] [expr {$x + 0.2}]  [expr {$y + 0.2}]
    paint_box via1   [expr {$x - 0.1}]  [expr {$y - 0.1}] [expr {$x + 0.1}]  [expr {$y + 0.1}]
}
proc via_up {lower upper cut x y} {
    paint_box $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box $cut   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via2 {x y} { via_up metal2 metal3 via2 $x $y }
proc via3 {x y} { via_up metal3 metal4 via3 $x $y }
proc via4 {x y} { via_up metal4 metal5 via4 $x $y }

# TopVia1 (Magic's via5) needs 0.42 um cuts, 0.1 um of Metal5 and 0.42 um of TopMetal1 around them
proc topvia1 {x y} {
    paint_box metal5 [expr {$x - 0.52}] [expr {$y - 0.52}] [expr {$x + 0.52}] [expr {$y + 0.52}]
    paint_box metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    paint_box via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Metal2 rails, Metal3 columns, Metal4 straps
proc rail   {y x1 x2}  { paint_box metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] }
proc column {x y1 y2}  { paint_box metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2 }
proc strap4 {y x1 x2}  { paint_box metal4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] }
proc riser2 {x y1 y2}  { paint_box metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }

# Substrate and well ties
proc tie {diff cont x1 x2 y} {
    paint_box metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    paint_box $diff  $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    paint_box $cont  [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

# Gate pads tied to strips
proc gate_to_source {cx cy w l} {
    paint_box metal1 [expr {$cx + [pad_x $l] - 0.2}] [expr {$cy - [pad_hi $w]}] \
        [expr {[source $cx $l] + 0.13}] [expr {$cy - $w / 2.0 + 0.17}]
}
proc drain_to_gate {cx cy w l} {
    paint_box metal1 [expr {[drain $cx $l] - 0.13}] [expr {$cy + $w / 2.0 - 0.17}] \
        [expr {$cx - [pad_x $l] + 0.2}] [expr {$cy + [pad_hi $w]}]
}
proc gate_bar {x1 x2 cy w l} {
    paint_box metal1 [expr {$x1 - [pad_x $l]}] [expr {$cy + [pad_lo $w]}] [expr {$x2 + [pad_x $l]}] [expr {$cy + [pad_hi $w]}]
}
proc gate_riser {cx cy w y} {
    paint_box metal1 [expr {$cx - 0.3}] [expr {$cy + [pad_hi $w] - 0.1}] [expr {$cx + 0.3}] [expr {$y + 0.2}]
    via1 $cx $y
}

proc net_label {name layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
}

# ---------------------------------------------------------------------------
# Floor plan (um)
# ---------------------------------------------------------------------------

set trunk(VSS)   0.0
set trunk(VDD)   1.2
set trunk(VGN)   2.4
set trunk(VPG)   3.6
set trunk(VPB)   4.8
set trunk(MODE)  6.0
set trunk_bottom -1.6
set trunk_top    35.6

set legs_y   5.0
set core_y   16.5
set pmos_y   29.0
set pitch    3.2
set leg_step 4.8

# ---------------------------------------------------------------------------
# Output legs (NMOS)
# ---------------------------------------------------------------------------

set leg_w 5.6
set leg_l 2.0
set sw_w  2.0
set sw_l  0.5

#    W1 L1  W2 L2  W3 L3  W4 L4
foreach k {1 2 3 4} {
    set sw_x($k)  [expr {12.4 + ($k - 1) * $leg_step}]
    set leg_x($k) [expr {$sw_x($k) + 2.4}]
    mos nmos MW$k $sw_x($k)  $legs_y $sw_w  $sw_l
    mos nmos ML$k $leg_x($k) $legs_y $leg_w $leg_l
}

# D                              D
set dummy_x [list 10.0 [expr {$leg_x(4) + $pitch}]]
foreach name {MLD0 MLD1} x $dummy_x {
    mos nmos $name $x $legs_y $leg_w $leg_l
}

# Leg links
foreach k {1 2 3 4} {
    set x1 [expr {$sw_x($k) + 0.29}]
    set x2 [expr {$leg_x($k) - $leg_l / 2.0 - 0.04}]
    paint_box metal1 $x1 [expr {$legs_y + 0.2}] $x2 [expr {$legs_y + 0.6}]
    net_label LEG$k metal1 $x1 [expr {$legs_y + 0.2}] $x2 [expr {$legs_y + 0.6}]
}

# Switch drains and gates
set vpb_y  [expr {$legs_y - 0.5}]
set mode_y [expr {$legs_y - 1.6}]
set on_y   [expr {$legs_y - 2.4}]
foreach k {1 2 3 4} {
    via1 [drain $sw_x($k) $sw_l] $vpb_y
    set y [expr {$k == 1 ? $on_y : $mode_y}]
    paint_box metal1 [expr {$sw_x($k) - 0.215}] [expr {$y - 0.2}] [expr {$sw_x($k) + 0.215}] [expr {$legs_y - [pad_lo $sw_w]}]
    via1 $sw_x($k) $y

    # Unused top pad widened to Metal1's 0.09 um2 minimum area
    paint_box metal1 [expr {$sw_x($k) - 0.23}] [expr {$legs_y + [pad_lo $sw_w]}] [expr {$sw_x($k) + 0.23}] [expr {$legs_y + [pad_hi $sw_w] + 0.1}]
}
rail $vpb_y  [expr {$trunk(VPB) - 0.2}]  [expr {[drain $sw_x(4) $sw_l] + 0.2}]
rail $mode_y [expr {$trunk(MODE) - 0.2}] [expr {$sw_x(4) + 0.2}]
rail $on_y   [expr {$trunk(VDD) - 0.2}]  [expr {$sw_x(1) + 0.2}]
via2 $trunk(VPB)  $vpb_y
via2 $trunk(MODE) $mode_y
via2 $trunk(VDD)  $on_y

# Leg sources and dummies to VSS
set legs_vss_y [expr {$legs_y + 2.0}]
foreach k {1 2 3 4} { via1 [source $leg_x($k) $leg_l] $legs_vss_y }
foreach x $dummy_x {
    via1 [drain $x $leg_l]  $legs_vss_y
    via1 [source $x $leg_l] $legs_vss_y
    gate_to_source $x $legs_y $leg_w $leg_l
}

# Leg gates to VGN
set legs_vgn_y [expr {$legs_y + 3.6}]
gate_bar $leg_x(1) $leg_x(4) $legs_y $leg_w $leg_l
gate_riser $leg_x(1) $legs_y $leg_w $legs_vgn_y

# ---------------------------------------------------------------------------
# Start-up pull (MS2, MS3)
# ---------------------------------------------------------------------------

set ms2_x 37.0
set ms3_x 39.6
set suon_x 35.0
mos nmos MS2 $ms2_x $legs_y 1.0 2.0
mos nmos MS3 $ms3_x $legs_y 1.0 1.0

# MS2 gate and source
gate_riser $ms2_x $legs_y 1.0 $legs_vgn_y
via1 [source $ms2_x 2.0] $legs_y
riser2 [source $ms2_x 2.0] [expr {$legs_y - 0.2}] [expr {$legs_vss_y + 0.2}]

# MS3 source, drain and gate
via1 [source $ms3_x 1.0] $legs_y
riser2 [source $ms3_x 1.0] [expr {$legs_y - 0.2}] [expr {$legs_vgn_y + 0.2}]
set vpg_x [drain $ms3_x 1.0]
via1 $vpg_x $legs_y
via2 $vpg_x $legs_y
set suon_low_y [expr {$legs_y - 2.0}]
paint_box metal1 [expr {$ms3_x - 0.215}] [expr {$suon_low_y - 0.2}] [expr {$ms3_x + 0.215}] [expr {$legs_y - [pad_lo 1.0]}]
via1 $ms3_x $suon_low_y

# MS2 drain out to the SUON column
paint_box metal1 [expr {$suon_x - 0.15}] [expr {$legs_y - 0.2}] [expr {$ms2_x - 1.04}] [expr {$legs_y + 0.2}]
via1 $suon_x $legs_y
via2 $suon_x $legs_y
rail $suon_low_y [expr {$suon_x - 0.2}] [expr {$ms3_x + 0.2}]
via2 $suon_x $suon_low_y

# Leg row rails to the trunks
rail $legs_vss_y [expr {$trunk(VSS) - 0.2}] [expr {[source $ms2_x 2.0] + 0.2}]
rail $legs_vgn_y [expr {$trunk(VGN) - 0.2}] [expr {[source $ms3_x 1.0] + 0.2}]
via2 $trunk(VSS) $legs_vss_y
via2 $trunk(VGN) $legs_vgn_y

# ---------------------------------------------------------------------------
# Core pair (NMOS), common centroid
# ---------------------------------------------------------------------------

set core_w 12.0
set core_l 2.0
set core_names {MCD0 M2A M2B M1 M2C M2D MCD1}
set core_role  {D A A B A A D}

# D A A B A A D   (A: M2 unit, B: M1)
for {set i 0} {$i < 7} {incr i} {
    set core_x($i) [expr {10.0 + $i * $pitch}]
    mos nmos [lindex $core_names $i] $core_x($i) $core_y $core_w $core_l
}

set core_vss_y [expr {$core_y - 4.0}]
set rs_y       [expr {$core_y - 1.5}]
set core_vpg_y [expr {$core_y + 1.5}]
set core_vgn_y [expr {$core_y + 6.9}]
for {set i 0} {$i < 7} {incr i} {
    set x $core_x($i)
    switch [lindex $core_role $i] {
        D {
            via1 [drain $x $core_l]  $core_vss_y
            via1 [source $x $core_l] $core_vss_y
            gate_to_source $x $core_y $core_w $core_l
        }
        A {
            via1 [drain $x $core_l]  $core_vpg_y
            via1 [source $x $core_l] $rs_y
        }
        B {
            via1 [source $x $core_l] $core_vss_y
            drain_to_gate $x $core_y $core_w $core_l
        }
    }
}

# Core gates to VGN
gate_bar $core_x(1) $core_x(5) $core_y $core_w $core_l
gate_riser $core_x(3) $core_y $core_w $core_vgn_y
rail $core_vgn_y [expr {$trunk(VGN) - 0.2}] [expr {$core_x(3) + 0.2}]
via2 $trunk(VGN) $core_vgn_y

# Core rails
rail $core_vpg_y [expr {$trunk(VPG) - 0.2}] [expr {$vpg_x + 0.2}]
via2 $trunk(VPG) $core_vpg_y
via2 $vpg_x $core_vpg_y
column $vpg_x [expr {$legs_y - 0.2}] 21.3

# ---------------------------------------------------------------------------
# Substrate ties (VSS)
# ---------------------------------------------------------------------------

# Each row of ties sits 0.67 um from the devices' diffusion, so that its thick-oxide marker merges with theirs.
set tie_low_y [expr {$legs_y - $leg_w / 2.0 - 0.67}]
set tie_mid_y [expr {$core_y - $core_w / 2.0 - 0.67}]
tie hvpsd hvpsc 8.0 41.0 $tie_low_y
tie hvpsd hvpsc 8.0 31.5 $tie_mid_y
foreach y [list $tie_low_y $tie_mid_y] {
    via1 8.3 $y
    rail $y [expr {$trunk(VSS) - 0.2}] 8.5
    via2 $trunk(VSS) $y
}

# ---------------------------------------------------------------------------
# Constant-gm resistor (rppd)
# ---------------------------------------------------------------------------

# The top pads sit 7.615 um above the resistor's centre, on the RS rail.
set res_seg   14.75
set res_pitch 1.48
set res_x     47.5
set res_y     [expr {$rs_y - 7.615}]
place rppd R1 $res_x $res_y 4.76 8.365 [list w 1 l $res_seg m 1 nx 6 bar 0 guard 1 vias 0]
for {set i 0} {$i < 6} {incr i} { set strip($i) [expr {$res_x + ($i - 2.5) * $res_pitch}] }
set pad_top [expr {$res_y + 7.615}]
set pad_bot [expr {$res_y - 7.615}]
set ring_top [expr {$res_y + 8.285}]
set ring_bot [expr {$res_y - 8.285}]
set ring_left [expr {$res_x - 4.76}]

# D S1 S2 S3 S4 D   (S1 top to RS, S4 top to VSS)
foreach {a b y} [list 1 2 $pad_bot 2 3 $pad_top 3 4 $pad_bot] {
    paint_box metal1 $strip($a) [expr {$y - 0.145}] $strip($b) [expr {$y + 0.145}]
}
foreach i {0 5} {
    paint_box metal1 [expr {$strip($i) - 0.2}] [expr {$pad_top}] [expr {$strip($i) + 0.2}] [expr {$ring_top + 0.1}]
    paint_box metal1 [expr {$strip($i) - 0.2}] [expr {$ring_bot - 0.1}] [expr {$strip($i) + 0.2}] [expr {$pad_bot}]
}
paint_box metal1 [expr {$strip(4) - 0.2}] [expr {$pad_top}] [expr {$strip(4) + 0.2}] [expr {$ring_top + 0.1}]
via1 $strip(1) $pad_top
rail $rs_y [expr {[source $core_x(1) $core_l] - 0.2}] [expr {$strip(1) + 0.2}]
net_label RS metal2 [expr {$strip(1) - 0.2}] [expr {$rs_y - 0.2}] [expr {$strip(1) + 0.2}] [expr {$rs_y + 0.2}]

# Guard ring and the core's VSS
via1 $ring_left $core_vss_y
rail $core_vss_y [expr {$trunk(VSS) - 0.2}] [expr {$ring_left + 0.2}]
via2 $trunk(VSS) $core_vss_y

# ---------------------------------------------------------------------------
# PMOS row (M3/M4, start-up chain, MP)
# ---------------------------------------------------------------------------

set p_w 5.0
set p_l 2.0
set p_names {MPD0 M3A M4A M4B M3B MPD1}
set p_role  {D A B B A D}

paint_box nwell 8.0 25.0 45.6 35.2

# D A B B A D   (A: M3 finger, B: M4 finger)
for {set i 0} {$i < 6} {incr i} {
    set p_x($i) [expr {10.0 + $i * $pitch}]
    mos pmos [lindex $p_names $i] $p_x($i) $pmos_y $p_w $p_l
}

set p_vgn_y [expr {$pmos_y - 1.5}]
set p_vdd_y [expr {$pmos_y + 1.5}]
set p_vpg_y [expr {$pmos_y + 3.6}]
set p_vpb_y [expr {$pmos_y + 4.3}]
for {set i 0} {$i < 6} {incr i} {
    set x $p_x($i)
    via1 [source $x $p_l] $p_vdd_y
    switch [lindex $p_role $i] {
        D {
            via1 [drain $x $p_l] $p_vdd_y
            gate_to_source $x $pmos_y $p_w $p_l
        }
        A { via1 [drain $x $p_l] $p_vgn_y }
        B { drain_to_gate $x $pmos_y $p_w $p_l }
    }
}
gate_bar $p_x(1) $p_x(4) $pmos_y $p_w $p_l
gate_riser $p_x(2) $pmos_y $p_w $p_vpg_y
rail $p_vpg_y [expr {$trunk(VPG) - 0.2}] [expr {$p_x(2) + 0.2}]
via2 $trunk(VPG) $p_vpg_y
rail $p_vgn_y [expr {$trunk(VGN) - 0.2}] [expr {[drain $p_x(4) $p_l] + 0.2}]
via2 $trunk(VGN) $p_vgn_y

# Start-up diode chain
set chain_names {MS1D MS1C MS1B MS1A}
set chain_nets  {SU3 SU2 SU1}
# SUON D C B A VDD
for {set i 0} {$i < 4} {incr i} {
    set c_x($i) [expr {$p_x(5) + ($i + 1) * $pitch}]
    mos pmos [lindex $chain_names $i] $c_x($i) $pmos_y 1.0 2.0
    drain_to_gate $c_x($i) $pmos_y 1.0 2.0
}
for {set i 0} {$i < 3} {incr i} {
    set x1 [expr {[source $c_x($i) 2.0] - 0.13}]
    set x2 [expr {[drain $c_x([expr {$i + 1}]) 2.0] + 0.13}]
    paint_box metal1 $x1 [expr {$pmos_y - 0.2}] $x2 [expr {$pmos_y + 0.2}]
    net_label [lindex $chain_nets $i] metal1 $x1 [expr {$pmos_y - 0.2}] $x2 [expr {$pmos_y + 0.2}]
}
via1 [source $c_x(3) 2.0] $pmos_y
riser2 [source $c_x(3) 2.0] [expr {$pmos_y - 0.2}] [expr {$p_vdd_y + 0.2}]
via1 [drain $c_x(0) 2.0] $pmos_y
rail $pmos_y [expr {[drain $c_x(0) 2.0] - 0.2}] [expr {$suon_x + 0.2}]
via2 $suon_x $pmos_y
column $suon_x [expr {$suon_low_y - 0.2}] [expr {$pmos_y + 0.2}]
net_label SUON metal3 [expr {$suon_x - 0.3}] 10.0 [expr {$suon_x + 0.3}] 11.0

# VPB diode MP as two parallel 5 um fingers
set mp_l 1.0
# A A
foreach i {0 1} {
    set mp_x($i) [expr {$c_x(3) + 2.6 + $i * 2.2}]
    mos pmos MP[lindex {A B} $i] $mp_x($i) $pmos_y $p_w $mp_l
    drain_to_gate $mp_x($i) $pmos_y $p_w $mp_l
    via1 [source $mp_x($i) $mp_l] $p_vdd_y
}
gate_bar $mp_x(0) $mp_x(1) $pmos_y $p_w $mp_l
gate_riser $mp_x(0) $pmos_y $p_w $p_vpb_y
rail $p_vpb_y [expr {$trunk(VPB) - 0.2}] [expr {$mp_x(0) + 0.2}]
via2 $trunk(VPB) $p_vpb_y

set vdd_tap_x 45.0
rail $p_vdd_y [expr {$trunk(VDD) - 0.2}] [expr {$vdd_tap_x + 0.2}]
via2 $trunk(VDD) $p_vdd_y

# N-well tie (VDD)
set ntie_y [expr {$pmos_y + 5.3}]
tie hvnsd hvnsc 8.7 44.9 $ntie_y
via1 9.0 $ntie_y
rail $ntie_y [expr {$trunk(VDD) - 0.2}] 9.2
via2 $trunk(VDD) $ntie_y

# ---------------------------------------------------------------------------
# MIM capacitors CP and C1
# ---------------------------------------------------------------------------

# C1 left of the trunks
set c1_x -20.0
set c1_y 17.0
place cap_cmim C1 $c1_x $c1_y 13.6 13.6 [list w 26 l 26]

set c1_edge [expr {$c1_x + 13.6}]
paint_box metal6 [expr {$c1_x + 11.8}] [expr {$c1_y + 5.0}] [expr {$c1_edge + 3.0}] [expr {$c1_y + 7.0}]
topvia1 [expr {$c1_edge + 2.2}] [expr {$c1_y + 6.0}]
paint_box metal5 [expr {$c1_edge + 1.68}] [expr {$c1_y + 5.48}] [expr {$c1_edge + 4.0}] [expr {$c1_y + 6.52}]
via4 [expr {$c1_edge + 3.6}] [expr {$c1_y + 6.0}]
strap4 [expr {$c1_y + 6.0}] [expr {$c1_edge + 3.3}] [expr {$trunk(VPB) + 0.3}]
via3 $trunk(VPB) [expr {$c1_y + 6.0}]

paint_box metal5 [expr {$c1_edge - 0.2}] [expr {$c1_y - 7.0}] [expr {$c1_edge + 1.2}] [expr {$c1_y - 5.0}]
via4 [expr {$c1_edge + 0.8}] [expr {$c1_y - 6.0}]
strap4 [expr {$c1_y - 6.0}] [expr {$c1_edge + 0.5}] [expr {$trunk(VDD) + 0.3}]
via3 $trunk(VDD) [expr {$c1_y - 6.0}]

# CP above the resistor
set cp_x 57.0
set cp_y 27.0
place cap_cmim CP $cp_x $cp_y 9.6 9.6 [list w 18 l 18]

set cp_edge [expr {$cp_x - 9.6}]
paint_box metal6 [expr {$cp_edge - 3.0}] [expr {$cp_y - 7.0}] [expr {$cp_x - 7.8}] [expr {$cp_y - 5.0}]
topvia1 [expr {$cp_edge - 2.2}] [expr {$cp_y - 6.0}]
paint_box metal5 [expr {$cp_edge - 3.5}] [expr {$cp_y - 6.52}] [expr {$cp_edge - 1.68}] [expr {$cp_y - 5.48}]
via4 [expr {$cp_edge - 3.1}] [expr {$cp_y - 6.0}]
strap4 [expr {$cp_y - 6.0}] [expr {$vpg_x - 0.3}] [expr {$cp_edge - 2.8}]
via3 $vpg_x [expr {$cp_y - 6.0}]

paint_box metal5 [expr {$cp_edge - 1.2}] [expr {$cp_y + 5.0}] [expr {$cp_edge + 0.2}] [expr {$cp_y + 7.0}]
via4 [expr {$cp_edge - 0.8}] [expr {$cp_y + 6.0}]
strap4 [expr {$cp_y + 6.0}] [expr {$vdd_tap_x - 0.3}] [expr {$cp_edge - 0.5}]
via3 $vdd_tap_x [expr {$cp_y + 6.0}]
column $vdd_tap_x [expr {$p_vdd_y - 0.2}] [expr {$cp_y + 6.2}]
via2 $vdd_tap_x $p_vdd_y

# ---------------------------------------------------------------------------
# Trunks, labels and ports
# ---------------------------------------------------------------------------

foreach name {VSS VDD VGN VPG VPB MODE} {
    column $trunk($name) $trunk_bottom $trunk_top
}
foreach name {VDD VSS MODE VPB} {
    net_label $name metal3 [expr {$trunk($name) - 0.3}] [expr {$trunk_top - 1.0}] [expr {$trunk($name) + 0.3}] $trunk_top
    port make
}
foreach name {VGN VPG} {
    net_label $name metal3 [expr {$trunk($name) - 0.3}] [expr {$trunk_top - 1.0}] [expr {$trunk($name) + 0.3}] $trunk_top
}

save aalca_bias
gds write aalca_bias.gds
quit -noprompt
