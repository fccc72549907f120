# ---------------------------------------------------------------------------
# aalca_cmfb.tcl: common-mode feedback layout for the kit's Magic
# ---------------------------------------------------------------------------

# A saved aalca_cmfb.mag from an earlier run would be loaded with its generated subcells missing,
# so each run starts from an empty cell.
file delete -force aalca_cmfb.mag
load aalca_cmfb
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

# Vias with their landing pads
proc via_at {lower upper cut x y} {
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 on a resistor head: its Metal1 stays inside the head's 0.46 um width
proc head_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}]  [expr {$y - 0.2}] [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via1   [expr {$x - 0.1}]  [expr {$y - 0.1}] [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

# TopVia1 (Magic's via5) needs 0.42 um cuts, 0.1 um of Metal5 and 0.42 um of TopMetal1 around them
proc topvia1 {x y} {
    rect metal5 [expr {$x - 0.52}] [expr {$y - 0.52}] [expr {$x + 0.52}] [expr {$y + 0.52}]
    rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# generated device centred on (cx, cy)
# The generator puts the lower left of its box at the box given, so the box is offset by the half sizes.
proc place {device name cx cy hw hh parameters} {
    set x [um [expr {$cx - $hw}]]
    set y [um [expr {$cy - $hh}]]
    box $x $y $x $y
    magic::gencell sg13g2::$device $name {*}$parameters
    lassign [box values] x1 y1 x2 y2
    if {abs(($x1 + $x2) / 2.0 - $cx) > 0.003 || abs(($y1 + $y2) / 2.0 - $cy) > 0.003} {
        error "$name landed at [box values], not centred on $cx $cy"
    }
}

# one MOS, centred
proc device_at {device name w l nf cx cy} {
    set reach [expr {($nf - 1) * ($l + 0.38) / 2.0 + $l / 2.0}]
    if {$device eq "sg13_hv_pmos"} {
        set hx [expr {$reach + 0.96}]
        set hy [expr {$w / 2.0 + 0.62}]
    } else {
        set hx [expr {$reach + 0.34}]
        set hy [expr {$w / 2.0 + 0.37}]
    }
    place $device $name $cx $cy $hx $hy [list w $w l $l nf $nf m 1 guard 0]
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
# gates:  the same for gate tracks above the pads
# Diffusion strips alternate source and drain from a source at the left, so a unit of several
# fingers has its drains on inner shared strips; a one-finger unit has its drain at the left.
# A unit whose gate has no track is a one-finger dummy: its gate is tied to its source on metal2.
proc fet_row {device prefix w l gap cy pattern units roles tracks gates} {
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
        set pad1 [expr {$cy + $hw + 0.075}]
        set pad2 [expr {$cy + $hw + 0.365}]
        for {set f 0} {$f < $nf} {incr f} {
            set gx [expr {$cx + ($f + 0.5 - $nf / 2.0) * $pitch}]

            # The generator's metal2 gate pads of a short gate fall below the metal2 minimum area (M2.d),
            # so the unused bottom pad is lengthened.
            if {$hl < 0.36} {
                set far1 [expr {$cy - $hw - 0.075}]
                set far2 [expr {$cy - $hw - 0.665}]
                rect metal2 [expr {$gx - $hl + 0.11}] $far2 [expr {$gx + $hl - 0.11}] $far1
            }
            if {[dict exists $gates $gate]} {
                set stub [expr {min(0.15, $hl - 0.11)}]
                set ty   [expr {$cy + [lindex [dict get $gates $gate] 0]}]
                rect metal2 [expr {$gx - $stub}] $pad1 [expr {$gx + $stub}] [expr {$ty + 0.18}]
                rect via2 [expr {$gx - $stub}] [expr {$ty - 0.18}] [expr {$gx + $stub}] [expr {$ty + 0.18}]
            } else {
                if {$gate ne $source || $nf != 1} {
                    error "fet_row $prefix: unit $i has gate $gate with no track"
                }
                set sx1   [expr {$gx + $hl + 0.09}]
                set inner [expr {$cy + $hw - 0.5}]
                rect metal2 [expr {$gx - $hl + 0.11}] $pad1 [expr {$sx1 + 0.2}] $pad2
                rect metal2 $sx1 $inner [expr {$sx1 + 0.2}] $pad2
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

# spine over its net's tracks, stretched to reach the heights in extra
proc spine_for {net x {extra {}}} {
    global hwires
    set ys $extra
    foreach h $hwires {
        lassign $h hnet hx1 hy1 hx2 hy2
        if {$hnet eq $net && $hx1 <= $x - 0.25 && $hx2 >= $x + 0.25} {
            lappend ys $hy1 $hy2
        }
    }
    set ys [lsort -real $ys]
    spine $net $x [lindex $ys 0] [lindex $ys end]
}

# net label on bare metal4 of a spine, clear of its vias
proc net_label {net x y port} {
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net FreeSans 0.5 0 0 0 c metal4
    if {$port} {
        port make
    }
}

# ===========================================================================
# Floorplan
# ===========================================================================

# row centres, bottom to top
set y_diode 0.0
set y_pair  9.0
set y_tail  20.2
set y_caps  31.5

# sense resistors and capacitors
set res_x -22.0
set res_y  19.5
set csp_x -5.9
set csn_x  5.9

# spine columns
set x_sense -15.0
set x_outp  -12.6
set x_vcmc  -11.0
set x_vcmr   11.0
set x_etail  12.0
set x_vcm    13.0
set x_vpb    14.0
set x_vdd    15.0
set x_vss    16.0
set x_outn   17.0

# top of the right-hand port spines, where their labels sit
set port_top 25.0

# ===========================================================================
# Sense resistors RSP (P), RSN (N)
# ===========================================================================
# one rhigh array of ten 42.5 um strips, 0.98 um apart; each resistor is four strips in series
# The kit's generator draws a strip per device; LVS merges each chain back into one 170 um resistor.
# The array has no guard of its own: the generator's guard ring would share the resistors' pSD, which
# the GDS's nSD must equal over an rhigh.

set strip_l     42.5
set strip_pitch 0.98
set head        21.53
for {set i 0} {$i < 10} {incr i} {
    set strip($i) [expr {$res_x + ($i - 4.5) * $strip_pitch}]
}

# D P N N P P N N P D
# strips 1 4 5 8 are RSP and 2 3 6 7 are RSN: both centroids on the middle of the array
place rhigh RS $res_x $res_y 4.66 21.68 [list w 0.5 l $strip_l m 1 nx 10 bar 0 guard 0 vias 0]
set head_y(top)    [expr {$res_y + $head}]
set head_y(bottom) [expr {$res_y - $head}]

# substrate ring, 1 um outside the resistor's pSD
set res_ring_x [expr {4.84 + 1.0}]
set res_ring_y [expr {21.86 + 1.0}]
ring psd psc VSS [expr {$res_x - $res_ring_x - 0.5}] [expr {$res_y - $res_ring_y - 0.5}] \
    [expr {$res_x + $res_ring_x + 0.5}] [expr {$res_y + $res_ring_y + 0.5}] 0.5

# chain links and ends
set links {
    1 4 top
    2 3 top
    5 8 top
    6 7 top
    3 6 bottom
    4 5 bottom
}
set ends {
    1 bottom OUTP
    2 bottom OUTN
    8 bottom SENSE
    7 bottom SENSE
}

# series links: Metal1 between neighbours, Metal2 over the strips between
foreach {a b side} $links {
    set y $head_y($side)
    if {abs($b - $a) == 1} {
        rect metal1 $strip($a) [expr {$y - 0.145}] $strip($b) [expr {$y + 0.145}]
    } else {
        head_via $strip($a) $y
        head_via $strip($b) $y
        rect metal2 $strip($a) [expr {$y - 0.2}] $strip($b) [expr {$y + 0.2}]
    }
}

# dummies: both heads to the ring
foreach i {0 9} {
    rect metal1 [expr {$strip($i) - 0.2}] $head_y(top) [expr {$strip($i) + 0.2}] [expr {$res_y + $res_ring_y + 0.25}]
    rect metal1 [expr {$strip($i) - 0.2}] [expr {$res_y - $res_ring_y - 0.25}] [expr {$strip($i) + 0.2}] $head_y(bottom)
}

# ends down to their tracks below the strips
set end_track(OUTP)  [expr {$res_y - 22.2}]
set end_track(OUTN)  [expr {$res_y - 22.9}]
set end_track(SENSE) [expr {$res_y - 23.6}]
set end_spine(OUTP)  $x_outp
set end_spine(OUTN)  $x_outn
set end_spine(SENSE) $x_sense
foreach net {OUTP OUTN SENSE} { set end_left($net) $end_spine($net) }
foreach {i side net} $ends {
    set y  $head_y($side)
    set ty $end_track($net)
    head_via $strip($i) $y
    rect metal2 [expr {$strip($i) - 0.2}] [expr {$ty - 0.2}] [expr {$strip($i) + 0.2}] $y
    via_at metal2 metal3 via2 $strip($i) $ty
    set end_left($net) [expr {min($end_left($net), $strip($i))}]
}
foreach net {OUTP OUTN SENSE} {
    track $net $end_track($net) [expr {$end_left($net) - 0.2}] [expr {$end_spine($net) + 0.25}]
}

# ===========================================================================
# Sense capacitors CSP, CSN
# ===========================================================================
# side by side, 0.6 um apart; top plates (SENSE) bridged on TopMetal1, bottom plates out to the spines

# P N
place cap_cmim CSP $csp_x $y_caps 5.6 5.6 [list w 10 l 10]
place cap_cmim CSN $csn_x $y_caps 5.6 5.6 [list w 10 l 10]
rect metal6 [expr {$csp_x + 3.8}] [expr {$y_caps - 1.0}] [expr {$csn_x - 3.8}] [expr {$y_caps + 1.0}]

# SENSE: top plate tab to a TopVia1 2.2 um clear of the bottom plate, then Metal5 to the spine
set csp_edge [expr {$csp_x - 5.6}]
set sense_y  [expr {$y_caps + 3.0}]
set topvia_x [expr {$csp_edge - 2.2}]
rect metal6 [expr {$csp_edge - 3.0}] [expr {$sense_y - 1.0}] [expr {$csp_x - 3.8}] [expr {$sense_y + 1.0}]
topvia1 $topvia_x $sense_y
rect metal5 [expr {$x_sense - 0.2}] [expr {$sense_y - 0.52}] $topvia_x [expr {$sense_y + 0.52}]
via_at metal4 metal5 via4 $x_sense $sense_y

# OUTP, OUTN: bottom plate tabs
set plate_y [expr {$y_caps - 3.0}]
rect metal5 [expr {$x_outp - 0.3}] [expr {$plate_y - 0.5}] [expr {$csp_edge + 0.2}] [expr {$plate_y + 0.5}]
via_at metal4 metal5 via4 $x_outp $plate_y
set csn_edge [expr {$csn_x + 5.6}]
rect metal5 [expr {$csn_edge - 0.2}] [expr {$plate_y - 0.5}] [expr {$x_outn + 0.3}] [expr {$plate_y + 0.5}]
via_at metal4 metal5 via4 $x_outn $plate_y

# ===========================================================================
# Diodes MDC (A), MDR (B)
# ===========================================================================
# 1.8u/3u, one finger each, VSS ring; the VSS track reaches over to the resistor's ring

set units  {A 1 B 1 D 1}
set roles  {A {VCMC VCMC VSS} B {VCMR VCMR VSS} D {VSS VSS VSS}}
set half   [row_half 3 {D A B D} $units 0.52]
set end    [expr {$half + 0.26}]
set ring_x [expr {$half + 1.5}]
set tracks [dict create \
    VCMC [list  0.6 [expr {$x_vcmc - 0.25}] $end] \
    VCMR [list  0.0 [expr {-$end}]          [expr {$x_vcmr + 0.25}]] \
    VSS  [list -0.6 [expr {$res_x + $res_ring_x - 0.1}] [expr {$x_vss + 0.25}]]]
set gates [dict create \
    VCMC [list 1.9 [expr {$x_vcmc - 0.25}] $end] \
    VCMR [list 2.6 [expr {-$end}]          [expr {$x_vcmr + 0.25}]]]

# D A B D
fet_row sg13_hv_nmos diode 1.8 3 0.52 $y_diode {D A B D} $units $roles $tracks $gates

ring hvpsd hvpsc VSS [expr {-$ring_x - 0.5}] [expr {$y_diode - 2.9}] [expr {$ring_x + 0.5}] [expr {$y_diode + 3.5}] 0.5

# ===========================================================================
# Error pair MEP (A), MEN (B)
# ===========================================================================
# one-finger 5u/0.5u units, ETAIL well and ring hugging the fingers

set units  {A 1 B 1 D 1}
set roles  {A {VCMC SENSE ETAIL} B {VCMR VCM ETAIL} D {ETAIL ETAIL ETAIL}}
set half   [row_half 0.5 {D A B B A D} $units 0.32]
set end    [expr {$half + 0.25}]
set ring_x [expr {$half + 0.52}]
set tracks [dict create \
    VCMC  [list  1.4 [expr {$x_vcmc - 0.25}] $end] \
    ETAIL [list  0.0 [expr {-$end}]          [expr {$x_etail + 0.25}]] \
    VCMR  [list -1.4 [expr {-$end}]          [expr {$x_vcmr + 0.25}]]]
set gates [dict create \
    SENSE [list 3.5 [expr {$x_sense - 0.25}] $end] \
    VCM   [list 4.3 [expr {-$end}]           [expr {$x_vcm + 0.25}]]]

# D A B B A D
fet_row sg13_hv_pmos pair 5 0.5 0.32 $y_pair {D A B B A D} $units $roles $tracks $gates

set ring_y [expr {2.5 + 0.52}]
ring hvnsd hvnsc ETAIL [expr {-$ring_x - 0.5}] [expr {$y_pair - $ring_y - 0.5}] [expr {$ring_x + 0.5}] \
    [expr {$y_pair + $ring_y + 0.5}] 0.5
rect nwell [expr {-$ring_x - 1.12}] [expr {$y_pair - $ring_y - 1.12}] [expr {$ring_x + 1.12}] \
    [expr {$y_pair + $ring_y + 1.12}]

# ===========================================================================
# Tail MET (T)
# ===========================================================================
# one 3-finger 5u/1u device between one-finger dummies, VDD well and ring

set units  {T 3 D 1}
set roles  {T {ETAIL VPB VDD} D {VDD VDD VDD}}
set half   [row_half 1 {D T D} $units 0.32]
set end    [expr {$half + 0.25}]
set ring_x [expr {$half + 1.5}]
set tracks [dict create \
    ETAIL [list  1.4 [expr {-$end}] [expr {$x_etail + 0.25}]] \
    VDD   [list -1.4 [expr {-$end}] [expr {$x_vdd + 0.25}]]]
set gates [dict create VPB [list 3.5 [expr {-$end}] [expr {$x_vpb + 0.25}]]]

# D T D
fet_row sg13_hv_pmos tail 5 1 0.32 $y_tail {D T D} $units $roles $tracks $gates

ring hvnsd hvnsc VDD [expr {-$ring_x - 0.5}] [expr {$y_tail - 4.5}] [expr {$ring_x + 0.5}] [expr {$y_tail + 4.5}] 0.5
rect nwell [expr {-$ring_x - 1.12}] [expr {$y_tail - 5.12}] [expr {$ring_x + 1.12}] [expr {$y_tail + 5.12}]

# ===========================================================================
# Spines, vias and labels
# ===========================================================================

spine_for SENSE $x_sense [list $sense_y]
spine_for OUTP  $x_outp  [list $plate_y]
spine_for OUTN  $x_outn  [list $plate_y]
spine_for VCMC  $x_vcmc
spine_for VCMR  $x_vcmr
spine_for ETAIL $x_etail
foreach {net x} [list VCM $x_vcm VPB $x_vpb VDD $x_vdd VSS $x_vss] {
    spine_for $net $x [list $port_top]
}
join_wires

# ports in the schematic's order
set label_y [expr {$port_top - 0.5}]
net_label VDD   $x_vdd   $label_y 1
net_label VSS   $x_vss   $label_y 1
net_label OUTP  $x_outp  20.0     1
net_label OUTN  $x_outn  20.0     1
net_label VCM   $x_vcm   $label_y 1
net_label VCMC  $x_vcmc  6.0      1
net_label VPB   $x_vpb   $label_y 1
net_label SENSE $x_sense 20.0     1

# inner nets
net_label ETAIL $x_etail 15.0 0
net_label VCMR  $x_vcmr  5.0 0

save aalca_cmfb
gds write aalca_cmfb.gds
quit -noprompt
