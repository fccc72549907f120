# ---------------------------------------------------------------------------
# aalca_fd_ota.tcl: differential op-amp core layout for the kit's Magic
# ---------------------------------------------------------------------------

# A saved aalca_fd_ota.mag from an earlier run would be loaded and drawn over, with its generated
# subcells missing, so each run starts from an empty cell.
file delete -force aalca_fd_ota.mag
load aalca_fd_ota
units microns

# ===========================================================================
# Drawing helpers
# ===========================================================================

set hwires {}
set vwires {}
set rings  {}

proc um {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# metal3 track
proc track {net y x1 x2 {half 0.18}} {
    global hwires
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    lappend hwires [list $net $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
}

# metal4 spine
proc spine {net x y1 y2} {
    global vwires
    rect metal4 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    lappend vwires [list $net [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2]
}

# tap ring
# The contact type draws cuts to its own edge, so it is a narrow strip inside wider diffusion and metal1.
proc ring {diffusion contact net x1 y1 x2 y2 width} {
    global rings
    set inset [expr {($width - 0.16) / 2.0}]
    foreach {layer d} [list $diffusion 0 metal1 0 $contact $inset] {
        set a1 [expr {$x1 + $d}]
        set b1 [expr {$y1 + $d}]
        set a2 [expr {$x2 - $d}]
        set b2 [expr {$y2 - $d}]
        set t  [expr {$width - 2 * $d}]
        rect $layer $a1 $b1 $a2 [expr {$b1 + $t}]
        rect $layer $a1 [expr {$b2 - $t}] $a2 $b2
        rect $layer $a1 $b1 [expr {$a1 + $t}] $b2
        rect $layer [expr {$a2 - $t}] $b1 $a2 $b2
    }
    lappend rings [list $net $x1 $y1 $x2 $y2 $width]
}

# one device, centred
# The generator puts the lower left of the device's bounding box (NWell for PMOS, active and poly
# for NMOS) at the box; the check below catches a generator that places otherwise.
proc device_at {device name w l nf cx cy} {
    set reach [expr {($nf - 1) * ($l + 0.38) / 2.0 + $l / 2.0}]
    if {$device eq "sg13_hv_pmos"} {
        set hx [expr {$reach + 0.96}]
        set hy [expr {$w / 2.0 + 0.62}]
    } else {
        set hx [expr {$reach + 0.34}]
        set hy [expr {$w / 2.0 + 0.37}]
    }
    set x [um [expr {$cx - $hx}]]
    set y [um [expr {$cy - $hy}]]
    box $x $y $x $y
    magic::gencell sg13g2::$device $name w $w l $l nf $nf m 1 guard 0
    lassign [box values] bx1 by1 bx2 by2
    if {abs(($bx1 + $bx2) / 2.0 - $cx) > 0.003 || abs(($by1 + $by2) / 2.0 - $cy) > 0.003} {
        error "device $name: placed at [box values], centre ($cx, $cy) wanted"
    }
}

# fingers, finger width and gate length of a unit
# A unit is {fingers} in the row's width and length, or {fingers width length} of its own.
proc unit_size {units letter w l} {
    lassign [dict get $units $letter] nf finger_w finger_l
    if {$finger_w eq ""} {
        return [list $nf $w $l]
    }
    return [list $nf $finger_w $finger_l]
}

# half width of a unit's diffusion
proc unit_half {l nf} {
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
}

# half width of a row of units
proc row_half {l pattern units gap} {
    set width [expr {-$gap}]
    foreach letter $pattern {
        lassign [unit_size $units $letter 0 $l] nf finger_w finger_l
        set width [expr {$width + 2 * [unit_half $finger_l $nf] + $gap}]
    }
    return [expr {$width / 2.0}]
}

# row of units, centred on x = 0
# roles:  letter -> {drain gate source}
# units:  letter -> fingers of one generator device, optionally with its own width and length
# tracks: net -> {y offset, x1, x2, optional half height} of its metal3 track through the row
# gates:  the same for gate tracks beyond the pads (side: +1 top pads, -1 bottom pads)
# Diffusion strips alternate source and drain from a source at the left, so a unit of several
# fingers has its drains on inner shared strips; a one-finger unit has its drain at the left.
# A unit whose gate has no track is a one-finger dummy: its gate is tied to its source on metal2.
# A one-finger unit whose gate is its drain is a diode: its gate is tied to its drain on metal2 as well.
proc fet_row {device prefix w l gap cy pattern units roles tracks gates side} {

    # tracks
    dict for {net spec} $tracks {
        lassign $spec dy x1 x2 track_half
        if {$track_half eq ""} {
            set track_half 0.18
        }
        track $net [expr {$cy + $dy}] $x1 $x2 $track_half
    }
    dict for {net spec} $gates {
        lassign $spec dy x1 x2
        track $net [expr {$cy + $dy}] $x1 $x2
    }

    # units
    set left [expr {-[row_half $l $pattern $units $gap]}]
    set i 0
    foreach letter $pattern {
        lassign [unit_size $units $letter $w $l] nf finger_w finger_l
        set hw    [expr {$finger_w / 2.0}]
        set hl    [expr {$finger_l / 2.0}]
        set pitch [expr {$finger_l + 0.38}]
        set half  [unit_half $finger_l $nf]
        set cx    [expr {$left + $half}]
        set left  [expr {$left + 2 * $half + $gap}]
        lassign [dict get $roles $letter] drain gate source
        device_at $device ${prefix}_$i $finger_w $finger_l $nf $cx $cy

        # diffusion strips to their tracks
        for {set k 0} {$k <= $nf} {incr k} {
            if {$nf == 1} {
                set net [expr {$k == 0 ? $drain : $source}]
            } else {
                set net [expr {$k % 2 ? $drain : $source}]
            }
            set sx [expr {$cx + ($k - $nf / 2.0) * $pitch - 0.1}]
            if {![dict exists $tracks $net]} {
                if {$net eq $gate && $k == 0 && $nf == 1} {
                    continue
                }
                error "fet_row $prefix: unit $i has strip net $net with no track"
            }
            lassign [dict get $tracks $net] dy x1 x2 track_half
            if {$track_half eq ""} {
                set track_half 0.18
            }
            set ty [expr {$cy + $dy}]
            rect via2 $sx [expr {$ty - $track_half}] [expr {$sx + 0.2}] [expr {$ty + $track_half}]
        }

        # gate pads
        set pad1  [expr {$cy + $side * ($hw + 0.075)}]
        set pad2  [expr {$cy + $side * ($hw + 0.365)}]
        set inner [expr {$cy + $side * ($hw - 0.5)}]
        for {set f 0} {$f < $nf} {incr f} {
            set gx [expr {$cx + ($f + 0.5 - $nf / 2.0) * $pitch}]

            # The generator's metal2 gate pads of a short gate fall below the metal2 minimum area (M2.d),
            # so the unused pad on the far side is lengthened.
            if {$hl < 0.36} {
                set far1 [expr {$cy - $side * ($hw + 0.075)}]
                set far2 [expr {$cy - $side * ($hw + 0.665)}]
                rect metal2 [expr {$gx - $hl + 0.11}] [expr {min($far1, $far2)}] [expr {$gx + $hl - 0.11}] [expr {max($far1, $far2)}]
            }
            if {[dict exists $gates $gate]} {
                set stub [expr {min(0.15, $hl - 0.11)}]
                set ty   [expr {$cy + [lindex [dict get $gates $gate] 0]}]
                set far  [expr {$ty + $side * 0.18}]
                rect metal2 [expr {$gx - $stub}] [expr {min($pad1, $far)}] [expr {$gx + $stub}] [expr {max($pad1, $far)}]
                rect via2 [expr {$gx - $stub}] [expr {$ty - 0.18}] [expr {$gx + $stub}] [expr {$ty + 0.18}]
                if {$gate eq $drain && $nf == 1} {
                    set dx1 [expr {$gx - $hl - 0.29}]
                    rect metal2 $dx1 [expr {min($pad1, $pad2)}] [expr {$gx + $hl - 0.11}] [expr {max($pad1, $pad2)}]
                    rect metal2 $dx1 [expr {min($inner, $pad2)}] [expr {$dx1 + 0.2}] [expr {max($inner, $pad2)}]
                }
            } else {
                if {$gate ne $source || $nf != 1} {
                    error "fet_row $prefix: unit $i has gate $gate with no track"
                }
                set sx1 [expr {$gx + $hl + 0.09}]
                rect metal2 [expr {$gx - $hl + 0.11}] [expr {min($pad1, $pad2)}] [expr {$sx1 + 0.2}] [expr {max($pad1, $pad2)}]
                rect metal2 $sx1 [expr {min($inner, $pad2)}] [expr {$sx1 + 0.2}] [expr {max($inner, $pad2)}]
            }
        }
        incr i
    }
}

# vias where same-net wires cross
proc join_wires {} {
    global hwires vwires rings
    foreach h $hwires {
        lassign $h hnet hx1 hy1 hx2 hy2

        # track on spine
        foreach v $vwires {
            lassign $v vnet vx1 vy1 vx2 vy2
            if {$hnet ne $vnet} continue
            if {$vx1 >= $hx1 && $vx2 <= $hx2 && $hy1 >= $vy1 && $hy2 <= $vy2} {
                rect via3 $vx1 $hy1 $vx2 $hy2
            }
        }

        # track on ring
        # The metal2 between the vias is widened, because under a 0.26 um track it falls below the
        # metal2 minimum area (M2.d).
        foreach r $rings {
            lassign $r rnet rx1 ry1 rx2 ry2 width
            if {$hnet ne $rnet || $hy1 < $ry1 || $hy2 > $ry2} continue
            foreach side [list $rx1 [expr {$rx2 - $width}]] {
                if {$side >= $hx1 && $side + $width <= $hx2} {
                    rect metal2 [expr {$side - 0.25}] $hy1 [expr {$side + $width + 0.25}] $hy2
                    rect via1 $side $hy1 [expr {$side + $width}] $hy2
                    rect via2 $side $hy1 [expr {$side + $width}] $hy2
                }
            }
        }
    }
}

# a net's tracks that cross column x, as {y1 y2}, lowest first
proc tracks_at {net x} {
    global hwires
    set ys {}
    foreach h $hwires {
        lassign $h hnet hx1 hy1 hx2 hy2
        if {$hnet eq $net && $hx1 <= $x - 0.25 && $hx2 >= $x + 0.25} {
            lappend ys [list $hy1 $hy2]
        }
    }
    return [lsort -real -index 0 $ys]
}

# spine over its net's tracks
# A net with one track gets 1.5 um of spine above it to carry its label.
proc spine_for {net x} {
    set ys [tracks_at $net $x]
    set top [lindex $ys end 1]
    if {[llength $ys] == 1} {
        set top [expr {$top + 1.5}]
    }
    spine $net $x [lindex $ys 0 0] $top
}

# net label on a spine
# Placed on bare metal4 between the spine's two lowest vias, where Magic keeps it whole.
proc net_label {net x port} {
    set ys [tracks_at $net $x]
    if {[llength $ys] == 1} {
        set y [expr {[lindex $ys 0 1] + 0.75}]
    } else {
        set y [expr {([lindex $ys 0 1] + [lindex $ys 1 0]) / 2.0}]
    }
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net FreeSans 0.5 0 0 0 c metal4
    if {$port} {
        port make
    }
}

# ===========================================================================
# Floorplan
# ===========================================================================
# P half left, N half right, mirrored about x = 0

# band centres, bottom to top
set y_m6     0.0
set y_m4     6.3
set y_m3     10.8
set y_pair_b 19.6
set y_pair_a 26.1
set y_m7     39.1
set y_m5     50.1

# spine columns
set x_n1p    -20.8
set x_inp    -21.8
set x_tail_l -22.8
set x_outp   -23.8
set x_vfix   -24.8
set x_vcmc   -25.8
set x_vss    -26.8
set x_n1n     20.8
set x_inn     21.8
set x_tail_r  22.8
set x_outn    23.8
set x_vpb     24.8
set x_sense   25.8
set x_vdd     26.8

# ===========================================================================
# Input pair M1 (A), M2 (B)
# ===========================================================================
# two-finger 5u/1u units with the drain between their fingers, TAIL well and ring
# Rows of six units: A at 1, 4, 5 above 2, 3, 6 puts both centroids at the array's centre.

set units  {A 2 B 2 D 1}
set roles  {A {N1P INP TAIL} B {N1N INN TAIL} D {TAIL TAIL TAIL}}
set half   [row_half 1 {D A B B A A B D} $units 0.32]
set end    [expr {$half + 0.25}]
set ring_x [expr {$half + 0.52}]
set tracks [dict create \
    N1P  [list  1.4 [expr {$x_n1p - 0.25}]    $end] \
    TAIL [list  0.0 [expr {$x_tail_l - 0.25}] [expr {$x_tail_r + 0.25}]] \
    N1N  [list -1.4 [expr {-$end}]            [expr {$x_n1n + 0.25}]]]

# row A, gate pads on top
# D A B B A A B D
set gates [dict create \
    INP [list 3.5 [expr {$x_inp - 0.25}] $end] \
    INN [list 4.3 [expr {-$end}]         [expr {$x_inn + 0.25}]]]
fet_row sg13_hv_pmos pair_a 5 1 0.32 $y_pair_a {D A B B A A B D} $units $roles $tracks $gates 1

# row B, gate pads below
# D B A A B B A D
set gates [dict create \
    INN [list -3.5 [expr {-$end}]         [expr {$x_inn + 0.25}]] \
    INP [list -4.3 [expr {$x_inp - 0.25}] $end]]
fet_row sg13_hv_pmos pair_b 5 1 0.32 $y_pair_b {D B A A B B A D} $units $roles $tracks $gates -1

# well and TAIL ring
# The ring hugs the fingers (0.52 um of diffusion space): the well's area and edge load TAIL.
set ring_y [expr {2.5 + 0.52}]
ring hvnsd hvnsc TAIL [expr {-$ring_x - 0.5}] [expr {$y_pair_b - $ring_y - 0.5}] [expr {$ring_x + 0.5}] \
    [expr {$y_pair_a + $ring_y + 0.5}] 0.5
rect nwell [expr {-$ring_x - 1.12}] [expr {$y_pair_b - $ring_y - 1.12}] [expr {$ring_x + 1.12}] \
    [expr {$y_pair_a + $ring_y + 1.12}]

# ===========================================================================
# Loads M3P (A), M3N (B), the VFIX diode M10 (M), M4P (C), M4N (E)
# ===========================================================================
# one-finger 3u-long units, VSS ring around both rows and the second stages
# Supply and bias tracks in the NMOS rows run across both halves' spine columns, so that N1P and N1N
# have the same neighbours.
# The B and E units at the right keep their drains on the outer strip, as A and C do at the left.

# M3 row: 1.4u fingers; the paired units share their drain
# Centroids of A and B both at M: A at -3, +1, +2 and B at -2, -1, +3 fingers from it.
set units  {A 1 AA 2 B 1 BB 2 M 1 D 1}
set roles  {A {N1P VFIX VSS} AA {N1P VFIX VSS} B {VSS VFIX N1N} BB {N1N VFIX VSS} M {VFIX VFIX VSS} D {VSS VSS VSS}}
set half_3 [row_half 3 {D A BB M AA B D} $units 0.52]
set end    [expr {$half_3 + 0.25}]
set tracks [dict create \
    N1P [list  0.48 [expr {$x_n1p - 0.25}] $end                      0.13] \
    VSS [list  0.0  [expr {$x_vss - 0.25}] [expr {0.25 - $x_vss}]   0.13] \
    N1N [list -0.48 [expr {-$end}]         [expr {$x_n1n + 0.25}]    0.13]]
set gates [dict create VFIX [list 1.7 [expr {$x_vfix - 0.25}] [expr {0.25 - $x_vfix}]]]

# D A B B M A A B D
fet_row sg13_hv_nmos m3 1.4 3 0.52 $y_m3 {D A BB M AA B D} $units $roles $tracks $gates 1

# M4 row: 1.8u fingers
set units  {C 1 E 1 D 1}
set roles  {C {N1P VCMC VSS} E {VSS VCMC N1N} D {VSS VSS VSS}}
set half   [row_half 3 {D C E D} $units 0.52]
set end    [expr {$half + 0.25}]
set tracks [dict create \
    N1P [list  0.57 [expr {$x_n1p - 0.25}] $end] \
    VSS [list  0.0  [expr {$x_vss - 0.25}] [expr {0.25 - $x_vss}]] \
    N1N [list -0.57 [expr {-$end}]         [expr {$x_n1n + 0.25}]]]
set gates [dict create VCMC [list 2.5 [expr {$x_vcmc - 0.25}] [expr {0.25 - $x_vcmc}]]]

# D C E D
fet_row sg13_hv_nmos m4 1.8 3 0.52 $y_m4 {D C E D} $units $roles $tracks $gates 1

# ===========================================================================
# Second stages M6P (P), M6N (N) and clamps M11P (C), M11N (K)
# ===========================================================================
# 12-finger 2.5u/0.5u devices side by side, the clamps' 4u/1u fingers at the row's ends

set units  {C {1 4 1} P 12 N 12 K {1 4 1}}
set roles  {C {VDD SENSE N1P} P {OUTP N1P VSS} N {OUTN N1N VSS} K {N1N SENSE VDD}}
set half   [row_half 0.5 {C P N K} $units 1.0]
set end    [expr {$half + 0.25}]
set clamp  [expr {$half - 2 * [unit_half 1 1] - 0.2}]
set tracks [dict create \
    VDD  [list  1.5 [expr {-$x_vdd - 0.25}] [expr {$x_vdd + 0.25}]] \
    OUTP [list  0.6 [expr {$x_outp - 0.25}] -0.4] \
    OUTN [list  0.6 0.4                    [expr {$x_outn + 0.25}]] \
    VSS  [list -0.6 [expr {$x_vss - 0.25}] [expr {0.25 - $x_vss}]] \
    N1P  [list -1.5 [expr {$x_n1p - 0.25}] [expr {-$clamp}]] \
    N1N  [list -1.5 $clamp                 [expr {$x_n1n + 0.25}]]]
set gates [dict create \
    N1P   [list 2.3 [expr {$x_n1p - 0.25}] -0.4] \
    N1N   [list 2.3 0.4                    [expr {$x_n1n + 0.25}]] \
    SENSE [list 3.2 [expr {-$x_sense - 0.25}] [expr {$x_sense + 0.25}]]]

# C P N K: S D S D ... S in each second stage
fet_row sg13_hv_nmos m6 2.5 0.5 1.0 $y_m6 {C P N K} $units $roles $tracks $gates 1

# VSS ring
set ring_x [expr {$half_3 + 1.5}]
ring hvpsd hvpsc VSS [expr {-$ring_x - 0.5}] [expr {$y_m6 - 4.0}] [expr {$ring_x + 0.5}] [expr {$y_m3 + 3.0}] 0.5

# ===========================================================================
# Loads M7P (P), M7N (N), tail M5 (T), VFIX source M9 (F)
# ===========================================================================
# one NWell, VDD ring

# loads: 10-finger 6.6u/1u devices side by side
set units  {P 10 N 10}
set roles  {P {OUTP VPB VDD} N {OUTN VPB VDD}}
set half_7 [row_half 1 {P N} $units 1.0]
set end    [expr {$half_7 + 0.25}]
set tracks [dict create \
    OUTP [list  1.5 [expr {$x_outp - 0.25}] -0.4] \
    OUTN [list  1.5 0.4                    [expr {$x_outn + 0.25}]] \
    VDD  [list -1.5 [expr {-$end}]         [expr {$x_vdd + 0.25}]]]
set gates [dict create VPB [list 4.5 [expr {-$end}] [expr {$x_vpb + 0.25}]]]

# P N: S D S D ... S in each
fet_row sg13_hv_pmos m7 6.6 1 1.0 $y_m7 {P N} $units $roles $tracks $gates 1

# tail: one 5-finger 10u/1u device between M9 and its dummy G, both 5.83u/1u
set units  {F {1 5.83 1} T 5 G {1 5.83 1}}
set roles  {F {VFIX VPB VDD} T {TAIL VPB VDD} G {VDD VDD VDD}}
set half_5 [row_half 1 {F T G} $units 1.0]
set end    [expr {$half_5 + 0.25}]
set tail   [expr {[unit_half 1 5] + 0.2}]
set tracks [dict create \
    VFIX [list  2.0 [expr {$x_vfix - 0.25}] [expr {-$tail - 0.6}]] \
    TAIL [list  2.0 [expr {-$tail}]        [expr {$x_tail_r + 0.25}]] \
    VDD  [list -2.0 [expr {-$end}]         [expr {$x_vdd + 0.25}]]]
set gates [dict create VPB [list 6.0 [expr {-$end}] [expr {$x_vpb + 0.25}]]]

# F T G: S D S D S D in the tail
fet_row sg13_hv_pmos m5 10 1 1.0 $y_m5 {F T G} $units $roles $tracks $gates 1

# well and VDD ring
set ring_x [expr {max($half_7, $half_5) + 1.5}]
ring hvnsd hvnsc VDD [expr {-$ring_x - 0.5}] [expr {$y_m7 - 5.5}] [expr {$ring_x + 0.5}] [expr {$y_m5 + 7.0}] 0.5
rect nwell [expr {-$ring_x - 1.12}] [expr {$y_m7 - 6.12}] [expr {$ring_x + 1.12}] [expr {$y_m5 + 7.62}]

# ===========================================================================
# Spines, vias and labels
# ===========================================================================

foreach {net x} [list N1P $x_n1p INP $x_inp TAIL $x_tail_l OUTP $x_outp VFIX $x_vfix VCMC $x_vcmc VSS $x_vss \
                      N1N $x_n1n INN $x_inn TAIL $x_tail_r OUTN $x_outn VPB $x_vpb SENSE $x_sense VDD $x_vdd] {
    spine_for $net $x
}
join_wires

# ports in the schematic's order
net_label VDD   $x_vdd   1
net_label VSS   $x_vss   1
net_label INP   $x_inp   1
net_label INN   $x_inn   1
net_label OUTP  $x_outp  1
net_label OUTN  $x_outn  1
net_label N1P   $x_n1p   1
net_label N1N   $x_n1n   1
net_label VPB   $x_vpb   1
net_label VCMC  $x_vcmc  1
net_label SENSE $x_sense 1

# inner nets
net_label TAIL $x_tail_r 0
net_label VFIX $x_vfix   0

save aalca_fd_ota
gds write aalca_fd_ota.gds
quit -noprompt
