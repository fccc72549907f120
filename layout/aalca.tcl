# ---------------------------------------------------------------------------
# aalca.tcl: the product cell, placed and routed from its leaves
# ---------------------------------------------------------------------------

# The leaves are read as drawn: with 'gds readonly', Magic writes each one back unchanged, with the
# EXTBlock that layout/extblock.py added to it.
file delete -force aalca.mag
gds readonly true
gds rescale false
foreach leaf {aalca_fb aalca_ota aalca_comp aalca_bias} {
    gds read $leaf.gds
}
load aalca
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

# Leaf placement: origin in the product, and whether the leaf is turned upside down.
set placement [dict create]

proc leaf {cell instance x y flipped} {
    global placement
    box 0 0 0 0
    if {$flipped} {
        getcell $cell v child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
    identify $instance
    select clear
    dict set placement $instance [list $x $y $flipped]
}

# a point of a leaf, given in the leaf's own coordinates, in the product's
proc at {instance x y} {
    global placement
    lassign [dict get $placement $instance] origin_x origin_y flipped
    return [list [expr {$origin_x + $x}] [expr {$flipped ? $origin_y - $y : $origin_y + $y}]]
}

proc x_of {instance x y} { return [lindex [at $instance $x $y] 0] }
proc y_of {instance x y} { return [lindex [at $instance $x $y] 1] }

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
# Three rows, two channels of supply rails between them. The op-amp sits under the feedback
# network's landing, upside down, so that its pair (INN) and OUT face the network.
#
#   +--------------------------------------------------------------+  VIN at the top
#   |                       xfb  aalca_fb                          |
#   |           OUT <- landing -> INN      RST chain, VQ, VDD bus  |
#   |  RST <----+                                                  |
#   |=== VDD ======================================================|  channel 1, TopMetal1
#   |=== VSS ======================================================|
#   |  VOUT  +-------+   +----------------------+                  |
#   |  <-----| xcomp |---| xota  aalca_ota      |   VDD, VSS       |
#   |  VREF  | upside| N1| upside down:         |   straps         |
#   |  <-----| down  |   | OUT N1 ... INN VPB   |   (Metal4)       |
#   |        +-------+   +----------------------+                  |
#   |--- VPB ---------------------------------                     |  channel 2
#   |=== VDD ======================================================|
#   |=== VSS ======================================================|
#   |                    xbias  aalca_bias                         |
#   +--------------------------------------------------------------+  MODE at the bottom

leaf aalca_fb   xfb     0.0     0.0    0
leaf aalca_ota  xota    0.0   -44.52   1
leaf aalca_comp xcomp -49.92  -52.72   1
leaf aalca_bias xbias -20.0  -147.1    0

# product outline: the feedback network's left, right and top edges (the bias's lower edge is the bottom)
set left  -57.325
set right  57.42
set top    17.705

# channel rails (TopMetal1, 2 um wide) and the VPB line
set vdd_upper -34.0
set vss_upper -38.0
set vpb_y    -101.5
set vdd_lower -104.0
set vss_lower -108.0

# ---------------------------------------------------------------------------
# Supply rails and straps
# ---------------------------------------------------------------------------

foreach y [list $vdd_upper $vss_upper $vdd_lower $vss_lower] {
    rect metal6 $left [expr {$y - 1.0}] $right [expr {$y + 1.0}]
}

# Metal4 straps join the two channels' rails, right of the op-amp.
set vdd_strap 48.0
set vss_strap 52.0
vwire metal4 $vdd_strap $vdd_upper $vdd_lower 1.0
stack 4 6 $vdd_strap $vdd_upper
stack 4 6 $vdd_strap $vdd_lower
vwire metal4 $vss_strap $vss_upper $vss_lower 1.0
stack 4 6 $vss_strap $vss_upper
stack 4 6 $vss_strap $vss_lower

# ---------------------------------------------------------------------------
# Feedback network: VDD, VSS, INN and OUT out of the array
# ---------------------------------------------------------------------------

# VDD: Metal2 drops from the network's bus (y -28.9) to the upper rail
foreach x {-10.0 40.0} {
    vwire metal2 $x -28.9 $vdd_upper 0.5
    stack 2 6 $x $vdd_upper
}

# VSS: Metal5 from C6's bottom plate, on the network's lower edge, to the upper rail
set fb_vss_x 24.0
rect metal5 [expr {$fb_vss_x - 1.0}] -30.5 [expr {$fb_vss_x + 1.0}] $vss_upper
topvia $fb_vss_x $vss_upper

# INN leaves the landing under Cf to the right on Metal4, away from the RST chain on the left,
# and drops to the pair's gate spine.
set inn_x 18.5
hwire metal4 -10.525 -0.3 $inn_x
set inn_spine_top [y_of xota 18.5 13.82]
vwire metal4 $inn_x -10.525 $inn_spine_top

# OUT leaves to the left on Metal4 and drops to the op-amp's OUT spine.
set out_x -20.5
hwire metal4 -11.5 -2.8 $out_x
vwire metal4 $out_x -11.5 [y_of xota -20.5 0.42]

# ---------------------------------------------------------------------------
# Op-amp
# ---------------------------------------------------------------------------

# VSS spine up to the upper rail
vwire metal4 [x_of xota -21.5 0] [y_of xota -21.5 -0.78] $vss_upper
stack 4 6 [x_of xota -21.5 0] $vss_upper

# VDD and VPB spines down to the lower rail and the VPB line
# Each wire overlaps its spine from the spine's middle, not its end: the tail row's spines are
# shorter in the copy of the layout that the tail_quarter fault builds.
vwire metal4 [x_of xota 21.5 0] [y_of xota 21.5 40.0] $vdd_lower
stack 4 6 [x_of xota 21.5 0] $vdd_lower
vwire metal4 [x_of xota 20.5 0] [y_of xota 20.5 44.0] $vpb_y
via 4 [x_of xota 20.5 0] $vpb_y

# N1: Metal5 from the op-amp's N1 spine over to Mz's source line in xcomp
lassign [at xota -17.5 3.0] n1_ota_x n1_y
set n1_comp_x [x_of xcomp 4.02 0]
via 4 $n1_ota_x $n1_y
hwire metal5 $n1_y $n1_ota_x $n1_comp_x
via 3 $n1_comp_x $n1_y
via 4 $n1_comp_x $n1_y

# VREF: the INP spine, down past the compensation cell, then left to the pin
lassign [at xota -18.5 27.3] vref_x vref_spine_y
set vref_y [y_of xota 0 34.0]
via 4 $vref_x $vref_spine_y
vwire metal5 $vref_x $vref_spine_y $vref_y
rect metal5 $left [expr {$vref_y - 0.3}] [expr {$vref_x + 0.25}] [expr {$vref_y + 0.3}]

# ---------------------------------------------------------------------------
# Compensation
# ---------------------------------------------------------------------------

# OUT: Miller capacitor's bottom plate (Metal5) to the op-amp's OUT spine
set out_link_y [y_of xota 0 20.0]
via 4 $out_x $out_link_y
hwire metal5 $out_link_y [x_of xcomp 19.3 0] $out_x 0.6

# VDD: Metal1 out of M8's ring, up to Metal4, then to the upper rail
lassign [at xcomp 25.2 0] comp_vdd_x comp_vdd_y
rect metal1 [x_of xcomp 23.82 0] [expr {$comp_vdd_y - 0.5}] [expr {$comp_vdd_x + 0.25}] [expr {$comp_vdd_y + 0.5}]
stack 1 4 $comp_vdd_x $comp_vdd_y
vwire metal4 $comp_vdd_x $comp_vdd_y $vdd_upper
stack 4 6 $comp_vdd_x $vdd_upper

# VSS: the tap strip's left end up to the upper rail
lassign [at xcomp 0.6 -4.95] comp_vss_x comp_vss_y
stack 1 4 $comp_vss_x $comp_vss_y
vwire metal4 $comp_vss_x $comp_vss_y $vss_upper
stack 4 6 $comp_vss_x $vss_upper

# VPB: Metal3 from M8's gate down to the VPB line
lassign [at xcomp 22.7 4.5] comp_vpb_x comp_vpb_y
via 2 $comp_vpb_x $comp_vpb_y
vwire metal3 $comp_vpb_x $comp_vpb_y $vpb_y
stack 3 5 $comp_vpb_x $vpb_y

# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------
# Its six Metal3 spines run the cell's height: VSS, VDD, VGN, VPG, VPB, MODE from the left.

set bias_top [y_of xbias 0 35.6]
vwire metal3 [x_of xbias 0.0 0] $bias_top $vss_lower 0.6
stack 3 6 [x_of xbias 0.0 0] $vss_lower
vwire metal3 [x_of xbias 1.2 0] $bias_top $vdd_lower 0.6
stack 3 6 [x_of xbias 1.2 0] $vdd_lower
vwire metal3 [x_of xbias 4.8 0] $bias_top $vpb_y 0.6
stack 3 5 [x_of xbias 4.8 0] $vpb_y

# VPB line, Metal5, from xcomp's drop to the op-amp's spine
hwire metal5 $vpb_y $comp_vpb_x [x_of xota 20.5 0]

# ---------------------------------------------------------------------------
# Net names
# ---------------------------------------------------------------------------

# ports in the subcircuit's order
pin VDD  metal6 $left [expr {$vdd_upper - 1.0}] [expr {$left + 3.0}] [expr {$vdd_upper + 1.0}] 1
pin VSS  metal6 $left [expr {$vss_upper - 1.0}] [expr {$left + 3.0}] [expr {$vss_upper + 1.0}] 1
pin VIN  metal5 -1.0 16.705 1.0 $top 1
pin VREF metal5 $left [expr {$vref_y - 0.3}] [expr {$left + 2.0}] [expr {$vref_y + 0.3}] 1
pin VOUT metal5 $left [expr {$out_link_y - 0.3}] [x_of xcomp 0.5 0] [expr {$out_link_y + 0.3}] 1
pin RST  metal2 $left -23.2 -15.5 -22.8 1
lassign [at xbias 6.0 -1.6] mode_x mode_y
pin MODE metal3 [expr {$mode_x - 0.3}] $mode_y [expr {$mode_x + 0.3}] [expr {$mode_y + 1.0}] 1

save aalca
gds write aalca.gds
quit -noprompt
