# ---------------------------------------------------------------------------
# aalca_fd.tcl: the differential product cell, placed and routed from its leaves
# ---------------------------------------------------------------------------

# The leaves are read as drawn: with 'gds readonly', Magic writes each one back unchanged, with the
# EXTBlock that layout/extblock.py added to it.
file delete -force aalca_fd.mag
gds readonly true
gds rescale false
foreach leaf {aalca_fb aalca_fd_ota aalca_comp aalca_cmfb aalca_bias} {
    gds read $leaf.gds
}
load aalca_fd
units microns

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc um {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# wires from centre to centre, ends covered by half the width
proc hwire {layer y x1 x2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Via from metal<level> to the metal above, centred on (x, y): 0.3 um cut box, 0.5 um pads.
proc via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    rect $lower [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# TopVia1 (Magic's via5) with its Metal5 and TopMetal1 enclosures
proc topvia {x y} {
    rect metal5 [expr {$x - 0.52}] [expr {$y - 0.52}] [expr {$x + 0.52}] [expr {$y + 0.52}]
    rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# vias from metal<low> up to metal<high> (6: TopMetal1) at one point
proc stack {low high x y} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 5} {
            topvia $x $y
        } else {
            via $level $x $y
        }
    }
}

# Leaf placement: origin in the product, and whether the leaf is mirrored left to right.
set placement [dict create]

proc leaf {cell instance x y mirrored} {
    global placement
    box 0 0 0 0
    if {$mirrored} {
        getcell $cell h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
    identify $instance
    select clear
    dict set placement $instance [list $x $y $mirrored]
}

# a point of a leaf, given in the leaf's own coordinates, in the product's
proc at {instance x y} {
    global placement
    lassign [dict get $placement $instance] origin_x origin_y mirrored
    return [list [expr {$mirrored ? $origin_x - $x : $origin_x + $x}] [expr {$origin_y + $y}]]
}

proc x_of {instance x} { return [lindex [at $instance $x 0] 0] }
proc y_of {instance y} { return [lindex [at $instance 0 $y] 1] }

# Metal under a net name; ports get their index in call order.
proc pin {name layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    if {$port} {
        port make
    }
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Two rows about the op-amp's axis. The P half (xfbp, xcompp) and the N half (xfbn, xcompn) are
# mirrored images; each feedback network sits over the op-amp input that it drives (INN on the right,
# INP on the left), and its output crosses to the compensation cell of its own half.
#
#   +--------------------------------------------------------------------------------------------+  RST around the top
#   |                 VINN                        |                        VINP                  |
#   |          xfbn  aalca_fb                     |          xfbp  aalca_fb (mirrored)           |
#   |   OUTN <- landing -> INP                    |                   INN <- landing -> OUTP     |
#   |=== VDD, VSS ===============================================================================|  channel 1
#   |   OUTP, OUTN, INP, INN, VPB                                                                |
#   | +------------------+  +-------+  +-----------------+  +-------+  +--------+   VDD strap    |
#   | | xbias aalca_bias |  |xcompp |  | xota            |  |xcompn |  | xcmfb  |                |
#   | +------------------+  +-------+  | aalca_fd_ota    |  +-------+  +--------+                |
#   |                                  +-----------------+                                       |
#   |   VCMC, SENSE, OUTP, OUTN to the CMFB; VPB                                                 |  channel 2
#   |=== VDD, VSS ===============================================================================|
#   +--------------------------------------------------------------------------------------------+  MODE and VCM at the bottom

set axis_gap 2.0
set fb_x [expr {57.42 + $axis_gap / 2.0}]
leaf aalca_fb     xfbn     [expr {-$fb_x}]   0.0      0
leaf aalca_fb     xfbp     $fb_x             0.0      1
leaf aalca_fd_ota xota     0.0            -100.72     0
leaf aalca_comp   xcompp -55.22            -93.52     0
leaf aalca_comp   xcompn  55.22            -93.52     1
leaf aalca_cmfb   xcmfb   86.86           -100.69     0
leaf aalca_bias   xbias -125.09            -80.6      0

# product outline: the bias's left edge, the RST line around the top, the lower VSS rail
set left   -158.69
set right   117.25
set top      19.25
set bottom -118.5

# channel 1, under the feedback networks
set outp_y    -32.5
set vdd_upper -34.0
set outn_y    -36.0
set vss_upper -38.0
set in_y      -40.0
set vpb_upper -42.0

# channel 2, under the op-amp
set vcmc_y    -106.5
set sense_y   -107.5
set outp_low  -108.5
set outn_low  -109.5
set vpb_lower -111.0
set vdd_lower -113.5
set vss_lower -117.5

# ---------------------------------------------------------------------------
# Supply rails and straps
# ---------------------------------------------------------------------------

foreach y [list $vdd_upper $vss_upper $vdd_lower $vss_lower] {
    rect metal6 $left [expr {$y - 1.0}] $right [expr {$y + 1.0}]
}

# Metal4 straps join the channels' rails, right of the CMFB; xfbp's VSS drop is the VSS strap.
set vdd_strap 113.0
vwire metal4 $vdd_strap $vdd_upper $vdd_lower 1.0
stack 4 6 $vdd_strap $vdd_upper
stack 4 6 $vdd_strap $vdd_lower

# ---------------------------------------------------------------------------
# Feedback networks: supplies, RST, inputs and outputs out of the arrays
# ---------------------------------------------------------------------------

foreach fb {xfbn xfbp} {
    # VDD: Metal2 drops from the bus (y -28.9) to the upper rail
    foreach x {-10.0 40.0} {
        vwire metal2 [x_of $fb $x] -28.9 $vdd_upper
        stack 2 6 [x_of $fb $x] $vdd_upper
    }

    # VSS: the tap strip's outer end down to the upper rail on Metal4
    set vss_x [x_of $fb -51.5]
    stack 1 4 $vss_x -19.4
    vwire metal4 $vss_x -19.4 $vss_upper
    stack 4 6 $vss_x $vss_upper

    # the input node leaves the landing under Cf towards the axis, away from the RST chain
    hwire metal4 -10.525 [x_of $fb -0.3] [x_of $fb 18.5]
    vwire metal4 [x_of $fb 18.5] -10.525 $in_y
    via 4 [x_of $fb 18.5] $in_y

    # the output leaves outwards
    hwire metal4 -11.5 [x_of $fb -2.8] [x_of $fb -20.5]
}

# VSS strap: xfbp's drop carried on to the lower rail
vwire metal4 [x_of xfbp -51.5] $vss_upper $vss_lower
stack 4 6 [x_of xfbp -51.5] $vss_lower

# OUTP: from xfbp down to channel 1, Metal5 across to xcompp's Miller capacitor
set outp_x [x_of xfbp -20.5]
set outp_drop [x_of xcompp 10.0]
vwire metal4 $outp_x -11.5 $outp_y
via 4 $outp_x $outp_y
hwire metal5 $outp_y $outp_x $outp_drop
vwire metal5 $outp_drop $outp_y [y_of xcompp 23.85]

# OUTN: the mirror image, on Metal3 under OUTP's crossing, to xcompn
set outn_x [x_of xfbn -20.5]
set outn_drop [x_of xcompn 10.0]
vwire metal4 $outn_x -11.5 $outn_y
via 3 $outn_x $outn_y
hwire metal3 $outn_y $outn_x $outn_drop
stack 3 5 $outn_drop $outn_y
vwire metal5 $outn_drop $outn_y [y_of xcompn 23.85]

# INP and INN: Metal5 across to the op-amp's gate spines
foreach {fb spine spine_top} [list xfbn -21.8 29.78 xfbp 21.8 30.58] {
    hwire metal5 $in_y [x_of $fb 18.5] $spine
    vwire metal5 $spine $in_y [y_of xota [expr {$spine_top - 0.25}]]
    via 4 $spine [y_of xota [expr {$spine_top - 0.25}]]
}

# RST: both networks' RST pins joined around the top, away from the inputs
set rst_x [expr {$right - 0.25}]
set rst_y [expr {$top - 0.25}]
foreach fb {xfbn xfbp} side {-1 1} {
    set end [expr {$side * $rst_x}]
    rect metal2 [x_of $fb -15.5] -23.2 $end -22.8
    vwire metal2 $end -23.0 $rst_y
}
hwire metal2 $rst_y [expr {-$rst_x}] $rst_x

# ---------------------------------------------------------------------------
# Op-amp
# ---------------------------------------------------------------------------

# VPB: spine top up to channel 1
vwire metal4 24.8 [y_of xota 56.28] $vpb_upper
via 3 24.8 $vpb_upper

# bottom spines, down to channel 2: VSS, VCMC, OUTP, OUTN, SENSE, VDD
vwire metal4 -26.8 [y_of xota -0.78] $vss_lower
stack 4 6 -26.8 $vss_lower
vwire metal4 -25.8 [y_of xota 8.62] $vcmc_y
via 4 -25.8 $vcmc_y
vwire metal4 -23.8 [y_of xota 0.42] $outp_low
via 3 -23.8 $outp_low
vwire metal4 23.8 [y_of xota 0.42] $outn_low
via 3 23.8 $outn_low
vwire metal4 25.8 [y_of xota 3.02] $sense_y
via 4 25.8 $sense_y
vwire metal4 26.8 [y_of xota 1.32] $vdd_lower
stack 4 6 26.8 $vdd_lower

# ---------------------------------------------------------------------------
# Compensation, one a side
# ---------------------------------------------------------------------------

foreach comp {xcompp xcompn} n1_spine {-20.8 20.8} out_spine {-23.8 23.8} {
    # N1: Metal5 from the op-amp's spine to Mz's source line
    set n1_y [y_of $comp -5.2]
    via 4 $n1_spine $n1_y
    hwire metal5 $n1_y $n1_spine [x_of $comp 4.02]
    via 3 [x_of $comp 4.02] $n1_y
    via 4 [x_of $comp 4.02] $n1_y

    # output: the Miller capacitor's bottom plate to the op-amp's output spine
    set link_y [y_of xota 20.0]
    via 4 $out_spine $link_y
    hwire metal5 $link_y [x_of $comp 19.3] $out_spine 0.6

    # VDD: Metal1 out of M8's ring, down to the lower rail
    lassign [at $comp 25.2 0] x y
    rect metal1 [x_of $comp 23.82] [expr {$y - 0.5}] [x_of $comp 25.45] [expr {$y + 0.5}]
    stack 1 4 $x $y
    vwire metal4 $x $y $vdd_lower
    stack 4 6 $x $vdd_lower

    # VSS: the tap strip's end down to the lower rail
    lassign [at $comp 0.6 -4.95] x y
    stack 1 4 $x $y
    vwire metal4 $x $y $vss_lower
    stack 4 6 $x $vss_lower

    # VPB: M8's gate out past the ring, down to the VPB line
    lassign [at $comp 22.7 4.5] x y
    via 2 $x $y
    hwire metal3 $y $x [x_of $comp 26.5]
    via 3 [x_of $comp 26.5] $y
    vwire metal4 [x_of $comp 26.5] $y $vpb_lower
    via 3 [x_of $comp 26.5] $vpb_lower
    via 2 [x_of $comp 26.5] $vpb_lower
}

# ---------------------------------------------------------------------------
# CMFB
# ---------------------------------------------------------------------------
# Its spines end at its lower edge, or are carried down to it: SENSE, OUTP, VCMC, VCM, VPB, VDD,
# VSS, OUTN from the left.

lassign [at xcmfb -15.0 -4.28] x y
vwire metal4 $x $y $sense_y
via 4 $x $sense_y
set cmfb_sense_x $x
lassign [at xcmfb -12.6 -2.88] x y
vwire metal4 $x $y $outp_low
via 3 $x $outp_low
set cmfb_outp_x $x
lassign [at xcmfb -11.0 0.42] x y
vwire metal4 $x $y $vcmc_y
via 4 $x $vcmc_y
set cmfb_vcmc_x $x
lassign [at xcmfb 17.0 -3.58] x y
vwire metal4 $x $y $outn_low
via 3 $x $outn_low
set cmfb_outn_x $x

lassign [at xcmfb 13.0 13.12] vcm_x y
rect metal4 [expr {$vcm_x - 0.25}] $bottom [expr {$vcm_x + 0.25}] [expr {$y + 0.25}]
lassign [at xcmfb 14.0 23.52] x y
vwire metal4 $x $y $vpb_lower
via 3 $x $vpb_lower
via 2 $x $vpb_lower
set cmfb_vpb_x $x
lassign [at xcmfb 15.0 18.62] x y
vwire metal4 $x $y $vdd_lower
stack 4 6 $x $vdd_lower
lassign [at xcmfb 16.0 -0.78] x y
vwire metal4 $x $y $vss_lower
stack 4 6 $x $vss_lower

# channel 2 tracks: VCMC and SENSE on Metal5, OUTP and OUTN on Metal3
hwire metal5 $vcmc_y -25.8 $cmfb_vcmc_x
hwire metal5 $sense_y 25.8 $cmfb_sense_x
hwire metal3 $outp_low -23.8 $cmfb_outp_x
hwire metal3 $outn_low 23.8 $cmfb_outn_x

# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------
# Its six Metal3 spines run the cell's height: VSS, VDD, VGN, VPG, VPB, MODE from the left.

set bias_top    [y_of xbias 35.6]
set bias_bottom [y_of xbias -1.6]

# VDD and VSS up to channel 1's rails on Metal4
foreach {spine rail} [list 1.2 $vdd_upper 0.0 $vss_upper] {
    set x [x_of xbias $spine]
    via 3 $x [expr {$bias_top - 0.3}]
    vwire metal4 $x [expr {$bias_top - 0.3}] $rail
    stack 4 6 $x $rail
}

# VPB up to channel 1's line and down to channel 2's
set x [x_of xbias 4.8]
vwire metal3 $x $bias_top $vpb_upper 0.6
hwire metal3 $vpb_upper $x 24.8
vwire metal3 $x $bias_bottom $vpb_lower 0.6
via 2 $x $vpb_lower
hwire metal2 $vpb_lower $x $cmfb_vpb_x

# ---------------------------------------------------------------------------
# Net names
# ---------------------------------------------------------------------------

# ports in the subcircuit's order
set mode_x [x_of xbias 6.0]
pin VDD   metal6 $left [expr {$vdd_upper - 1.0}] [expr {$left + 3.0}] [expr {$vdd_upper + 1.0}] 1
pin VSS   metal6 $left [expr {$vss_upper - 1.0}] [expr {$left + 3.0}] [expr {$vss_upper + 1.0}] 1
pin VINP  metal5 [expr {[x_of xfbp 0] - 1.0}] 16.705 [expr {[x_of xfbp 0] + 1.0}] $top 1
pin VINN  metal5 [expr {[x_of xfbn 0] - 1.0}] 16.705 [expr {[x_of xfbn 0] + 1.0}] $top 1
pin VCM   metal4 [expr {$vcm_x - 0.25}] $bottom [expr {$vcm_x + 0.25}] [expr {$bottom + 1.0}] 1
pin VOUTP metal5 $outp_x [expr {$outp_y - 0.3}] $right [expr {$outp_y + 0.3}] 1
pin VOUTN metal3 $left [expr {$outn_y - 0.25}] $outn_x [expr {$outn_y + 0.25}] 1
pin RST   metal2 [expr {-$rst_x}] [expr {$rst_y - 0.25}] [expr {2.0 - $rst_x}] [expr {$rst_y + 0.25}] 1
rect metal3 [expr {$mode_x - 0.3}] $bottom [expr {$mode_x + 0.3}] $bias_bottom
pin MODE  metal3 [expr {$mode_x - 0.3}] $bottom [expr {$mode_x + 0.3}] [expr {$bottom + 1.0}] 1

save aalca_fd
gds write aalca_fd.gds
quit -noprompt
