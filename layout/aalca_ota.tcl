# ---------------------------------------------------------------------------
# aalca_ota.tcl: op-amp core layout for the kit's Magic
# ---------------------------------------------------------------------------

# A saved aalca_ota.mag from an earlier run would be loaded and drawn over, with its generated
# subcells missing, so each run starts from an empty cell.
file delete -force aalca_ota.mag
load aalca_ota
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
proc track {net y x1 x2} {
    global hwires
    rect metal3 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    lappend hwires [list $net $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]]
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

# half width of a unit's diffusion
proc unit_half {l nf} {
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
}

# half width of a row of units
proc row_half {l pattern units gap} {
    set width [expr {-$gap}]
    foreach letter $pattern {
        set width [expr {$width + 2 * [unit_half $l [dict get $units $letter]] + $gap}]
    }
    return [expr {$width / 2.0}]
}

# row of units, centred on x = 0
# roles:  letter -> {drain gate source}
# units:  letter -> fingers of one generator device
# tracks: net -> {y offset, x1, x2} of its metal3 track through the row
# gates:  the same for gate tracks beyond the pads (side: +1 top pads, -1 bottom pads)
# Diffusion strips alternate source and drain from a source at the left, so a unit of several
# fingers has its drains on inner shared strips; a one-finger unit has its drain at the left.
# A unit whose gate has no track is a one-finger dummy: its gate is tied to its source on metal2.
proc fet_row {device prefix w l gap cy pattern units roles tracks gates side} {
    set hw    [expr {$w / 2.0}]
    set hl    [expr {$l / 2.0}]
    set pitch [expr {$l + 0.38}]

    # tracks
    dict for {net spec} $tracks {
        lassign $spec dy x1 x2
        track $net [expr {$cy + $dy}] $x1 $x2
    }
    dict for {net spec} $gates {
        lassign $spec dy x1 x2
        track $net [expr {$cy + $dy}] $x1 $x2
    }

    # units
    set left [expr {-[row_half $l $pattern $units $gap]}]
    set i 0
    foreach letter $pattern {
        set nf   [dict get $units $letter]
        set half [unit_half $l $nf]
        set cx   [expr {$left + $half}]
        set left [expr {$left + 2 * $half + $gap}]
        lassign [dict get $roles $letter] drain gate source
        device_at $device ${prefix}_$i $w $l $nf $cx $cy

        # diffusion strips to their tracks
        for {set k 0} {$k <= $nf} {incr k} {
            if {$nf == 1} {
                set net [expr {$k == 0 ? $drain : $source}]
            } else {
                set net [expr {$k % 2 ? $drain : $source}]
            }
            set sx [expr {$cx + ($k - $nf / 2.0) * $pitch - 0.1}]
            set ty [expr {$cy + [lindex [dict get $tracks $net] 0]}]
            rect via2 $sx [expr {$ty - 0.18}] [expr {$sx + 0.2}] [expr {$ty + 0.18}]
        }

        # gate pads
        set pad1 [expr {$cy + $side * ($hw + 0.075)}]
        set pad2 [expr {$cy + $side * ($hw + 0.365)}]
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
            } else {
                if {$gate ne $source || $nf != 1} {
                    error "fet_row $prefix: unit $i has gate $gate with no track"
                }
                set sx1   [expr {$gx + $hl + 0.09}]
                set inner [expr {$cy + $side * ($hw - 0.5)}]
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
        foreach r $rings {
            lassign $r rnet rx1 ry1 rx2 ry2 width
            if {$hnet ne $rnet || $hy1 < $ry1 || $hy2 > $ry2} continue
            foreach side [list $rx1 [expr {$rx2 - $width}]] {
                if {$side >= $hx1 && $side + $width <= $hx2} {
                    rect via1 $side $hy1 [expr {$side + $width}] $hy2
                    rect via2 $side $hy1 [expr {$side + $width}] $hy2
                }
            }
        }
    }
}

# spine over its net's tracks
proc spine_for {net x} {
    global hwires
    set ys {}
    foreach h $hwires {
        lassign $h hnet hx1 hy1 hx2 hy2
        if {$hnet eq $net && $hx1 <= $x - 0.25 && $hx2 >= $x + 0.25} {
            lappend ys $hy1 $hy2
        }
    }
    set ys [lsort -real $ys]
    spine $net $x [lindex $ys 0] [lindex $ys end]
}

# net label on a spine
# Placed on bare metal4 between the spine's two lowest vias, where Magic keeps it whole.
proc net_label {net x port} {
    global hwires
    set ys {}
    foreach h $hwires {
        lassign $h hnet hx1 hy1 hx2 hy2
        if {$hnet eq $net && $hx1 <= $x - 0.25 && $hx2 >= $x + 0.25} {
            lappend ys [list $hy1 $hy2]
        }
    }
    set ys [lsort -real -index 0 $ys]
    set y [expr {([lindex $ys 0 1] + [lindex $ys 1 0]) / 2.0}]
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net FreeSans 0.5 0 0 0 c metal4
    if {$port} {
        port make
    }
}

# ===========================================================================
# Floorplan
# ===========================================================================

# band centres, bottom to top
set y_m6     0.0
set y_mirror 8.0
set y_pair_b 17.5
set y_pair_a 24.0
set y_m7     37.0
set y_m5     48.0

# spine columns
set x_n1     -17.5
set x_inp    -18.5
set x_tail_l -19.5
set x_out    -20.5
set x_vss    -21.5
set x_nmir    17.5
set x_inn     18.5
set x_tail_r  19.5
set x_vpb     20.5
set x_vdd     21.5

# ===========================================================================
# Input pair M1 (A), M2 (B)
# ===========================================================================
# two-finger 5u/1u units with the drain between their fingers, TAIL well and ring
# Rows of six units: A at 1, 4, 5 above 2, 3, 6 puts both centroids at the array's centre.

set units  {A 2 B 2 D 1}
set roles  {A {N1 INP TAIL} B {NMIR INN TAIL} D {TAIL TAIL TAIL}}
set half   [row_half 1 {D A B B A A B D} $units 0.32]
set end    [expr {$half + 0.25}]
set ring_x [expr {$half + 0.52}]
set tracks [dict create \
    N1   [list  1.4 [expr {$x_n1 - 0.25}]     $end] \
    TAIL [list  0.0 [expr {$x_tail_l - 0.25}] [expr {$x_tail_r + 0.25}]] \
    NMIR [list -1.4 [expr {-$end}]            [expr {$x_nmir + 0.25}]]]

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
# Mirror M3 (A), M4 (B)
# ===========================================================================
# 3u/3u fingers, VSS ring

set units  {A 1 B 1 D 1}
set roles  {A {NMIR NMIR VSS} B {N1 NMIR VSS} D {VSS VSS VSS}}
set half   [row_half 3 {D A B B A D} $units 0.52]
set end    [expr {$half + 0.26}]
set ring_x [expr {$half + 1.5}]
set tracks [dict create \
    NMIR [list  0.9 [expr {-$end}]         [expr {$x_nmir + 0.25}]] \
    N1   [list  0.0 [expr {$x_n1 - 0.25}]  $end] \
    VSS  [list -0.9 [expr {$x_vss - 0.25}] $end]]
set gates [dict create NMIR [list 2.5 [expr {-$end}] [expr {$x_nmir + 0.25}]]]

# D A B B A D
fet_row sg13_hv_nmos mirror 3 3 0.52 $y_mirror {D A B B A D} $units $roles $tracks $gates 1

ring hvpsd hvpsc VSS [expr {-$ring_x - 0.5}] [expr {$y_mirror - 3.5}] [expr {$ring_x + 0.5}] [expr {$y_mirror + 3.7}] 0.5

# ===========================================================================
# Second stage M6
# ===========================================================================
# one 12-finger 2.5u/0.5u device, VSS ring

set units  {M 12}
set roles  {M {OUT N1 VSS}}
set half   [row_half 0.5 {M} $units 0]
set end    [expr {$half + 0.25}]
set ring_x [expr {$half + 1.5}]
set tracks [dict create \
    OUT [list  0.6 [expr {$x_out - 0.25}] $end] \
    VSS [list -0.6 [expr {$x_vss - 0.25}] $end]]
set gates [dict create N1 [list 2.3 [expr {$x_n1 - 0.25}] $end]]

# S D S D S D S D S D S D S
fet_row sg13_hv_nmos m6 2.5 0.5 0 $y_m6 {M} $units $roles $tracks $gates 1

ring hvpsd hvpsc VSS [expr {-$ring_x - 0.5}] [expr {$y_m6 - 3.25}] [expr {$ring_x + 0.5}] [expr {$y_m6 + 3.5}] 0.5

# ===========================================================================
# Tail M5 and load M7
# ===========================================================================
# one NWell, VDD ring

# load M7, one 10-finger 7u/1u device
set units  {L 10}
set roles  {L {OUT VPB VDD}}
set half_l [row_half 1 {L} $units 0]
set end    [expr {$half_l + 0.25}]
set tracks [dict create \
    OUT [list  1.5 [expr {$x_out - 0.25}] $end] \
    VDD [list -1.5 [expr {-$end}]         [expr {$x_vdd + 0.25}]]]
set gates [dict create VPB [list 4.5 [expr {-$end}] [expr {$x_vpb + 0.25}]]]

# S D S D S D S D S D S
fet_row sg13_hv_pmos m7 7 1 0 $y_m7 {L} $units $roles $tracks $gates 1

# tail M5, one 5-finger 10u/1u device
set units  {T 5}
set roles  {T {TAIL VPB VDD}}
set half_t [row_half 1 {T} $units 0]
set end    [expr {$half_t + 0.25}]
set tracks [dict create \
    TAIL [list  2.0 [expr {-$end}] [expr {$x_tail_r + 0.25}]] \
    VDD  [list -2.0 [expr {-$end}] [expr {$x_vdd + 0.25}]]]
set gates [dict create VPB [list 6.0 [expr {-$end}] [expr {$x_vpb + 0.25}]]]

# S D S D S D
fet_row sg13_hv_pmos m5 10 1 0 $y_m5 {T} $units $roles $tracks $gates 1

# well and VDD ring
set ring_x [expr {max($half_l, $half_t) + 1.5}]
ring hvnsd hvnsc VDD [expr {-$ring_x - 0.5}] [expr {$y_m7 - 5.5}] [expr {$ring_x + 0.5}] [expr {$y_m5 + 7.0}] 0.5
rect nwell [expr {-$ring_x - 1.12}] [expr {$y_m7 - 6.12}] [expr {$ring_x + 1.12}] [expr {$y_m5 + 7.62}]

# ===========================================================================
# Spines, vias and labels
# ===========================================================================

foreach {net x} [list N1 $x_n1 INP $x_inp TAIL $x_tail_l OUT $x_out VSS $x_vss \
                      NMIR $x_nmir INN $x_inn TAIL $x_tail_r VPB $x_vpb VDD $x_vdd] {
    spine_for $net $x
}
join_wires

# ports in the schematic's order
net_label VDD  $x_vdd    1
net_label VSS  $x_vss    1
net_label INP  $x_inp    1
net_label INN  $x_inn    1
net_label OUT  $x_out    1
net_label N1   $x_n1     1
net_label VPB  $x_vpb    1

# inner nets
net_label TAIL $x_tail_r 0
net_label NMIR $x_nmir   0

save aalca_ota
gds write aalca_ota.gds
quit -noprompt
