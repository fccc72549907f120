# ---------------------------------------------------------------------------
# aalca_comp.tcl: lead compensation layout for the kit's Magic
# ---------------------------------------------------------------------------

# An earlier run's .mag names generated subcells that were never saved: loading
# it leaves them empty, so every run starts from a new cell.
file delete -force aalca_comp.mag
load aalca_comp
units microns

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# generated device centred on (x, y)
proc place {generator name x y args} {
    box $x $y $x $y
    magic::gencell sg13g2::$generator $name {*}$args
    lassign [box values] x1 y1 x2 y2
    select cell $name
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Square via centred on (x, y), both metals 0.1 um past the cut's box.
proc via {level x y} {
    set lower [dict get {1 metal1 2 metal2 3 metal3 4 metal4} $level]
    set upper [dict get {1 metal2 2 metal3 3 metal4 4 metal5} $level]
    rect $lower [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Metal under a net name; ports get their index in call order.
proc pin {name layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    if {$port} {port make}
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Rows centred on y = 0, gates vertical, drain left and source right in every
# device. Offsets below are the generator's: S/D stripe and gate pad centres.

set row_y 0.0

# nulling device Z, replica R, dummies D
# D Z R D
set x 0.0
foreach {name pitch w l} {
    DZ   2.22  5.6  1
    MZ   2.22  5.6  1
    M10  3.22  2    2
    DR   3.22  2    2
} {
    set centre($name) [expr {$x + $pitch / 2.0}]
    place sg13_hv_nmos $name $centre($name) $row_y w $w l $l nf 1 m 1 guard 0
    set x [expr {$x + $pitch}]
}

# unit U of M6 among dummies
# D D U D D
foreach name {DU1 DU2 M11 DU3 DU4} {
    set centre($name) [expr {$x + 0.86}]
    place sg13_hv_nmos $name $centre($name) $row_y w 2.5 l 0.5 nf 1 m 1 guard 0
    set x [expr {$x + 1.72}]
}
set nmos_end $x

# replica source, in its own well ring
set centre(M8) [expr {$nmos_end + 3.22}]
place sg13_hv_pmos M8 $centre(M8) $row_y w 5.83 l 1 nf 1 m 1 guard 1

# Miller capacitor above the row
set cap_bottom 4.55
set cap_centre 9.85
place cap_cmim CC $cap_centre [expr {$cap_bottom + 9.85}] w 18.5 l 18.5 nx 1 ny 1 guard 0

# ---------------------------------------------------------------------------
# Substrate ties
# ---------------------------------------------------------------------------

# ptap strip under the NMOS row
# Its thick oxide keeps more than 0.86 um from the devices': a narrower gap is a
# thick-oxide spacing error, since each generated cell draws its own.
set tap_y -4.95
rect hvpsd  0.0 [expr {$tap_y - 0.3}]  $nmos_end         [expr {$tap_y + 0.3}]
rect metal1 0.1 [expr {$tap_y - 0.25}] [expr {$nmos_end - 0.1}] [expr {$tap_y + 0.25}]
rect hvpsc  0.2 [expr {$tap_y - 0.15}] [expr {$nmos_end - 0.2}] [expr {$tap_y + 0.15}]

# dummies: every terminal on the strip
foreach {name half_width top} {
    DZ   0.84  3.125
    DR   1.34  1.325
    DU1  0.59  1.575
    DU2  0.59  1.575
    DU3  0.59  1.575
    DU4  0.59  1.575
} {
    rect metal1 [expr {$centre($name) - $half_width}] [expr {$tap_y + 0.2}] [expr {$centre($name) + $half_width}] $top
}

# Metal2 on a 0.5 um gate's contact is under the minimum area: lengthen it.
foreach name {DU1 DU2 M11 DU3 DU4} {
    rect metal2 [expr {$centre($name) - 0.14}] 1.325 [expr {$centre($name) + 0.14}] 1.9
    rect metal2 [expr {$centre($name) - 0.14}] -1.9 [expr {$centre($name) + 0.14}] -1.325
}

# M11 source to its right dummy
rect metal1 [expr {$centre(M11) + 0.59}] -0.5 [expr {$centre(DU3) - 0.59}] 0.5

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

# NZ: Mz drain up to a stack under the top plate's tab
# The stack sits 0.55 um below the plate: its Metal5 keeps 0.21 um from the
# bottom plate, its TopVia1 1.12 um from the MIM's own contacts.
set nz_x [expr {$centre(MZ) - 0.69}]
set nz_y [expr {$cap_bottom - 0.55}]
via 2 $nz_x 2.3
rect metal3 [expr {$nz_x - 0.15}] 2.3 [expr {$nz_x + 0.15}] $nz_y
via 3 $nz_x $nz_y
via 4 $nz_x $nz_y
rect metal5 [expr {$nz_x - 0.31}] [expr {$nz_y - 0.31}] [expr {$nz_x + 0.31}] [expr {$nz_y + 0.31}]
rect via5   [expr {$nz_x - 0.31}] [expr {$nz_y - 0.31}] [expr {$nz_x + 0.31}] [expr {$nz_y + 0.31}]
rect metal6 [expr {$nz_x - 0.82}] [expr {$nz_y - 0.65}] [expr {$nz_x + 0.82}] [expr {$cap_bottom + 1.0}]

# N1: Mz source down past the strip
set n1_x [expr {$centre(MZ) + 0.69}]
via 2 $n1_x -2.3
rect metal3 [expr {$n1_x - 0.15}] -6.2 [expr {$n1_x + 0.15}] -2.3

# VGZ: Mz and M10 gates, M10 drain, M8 drain on one trunk
set vgz_y -3.95
set m8_drain [expr {$centre(M8) - 0.69}]
rect metal2 [expr {$centre(MZ) - 0.15}] [expr {$vgz_y - 0.15}] [expr {$m8_drain + 0.15}] [expr {$vgz_y + 0.15}]
rect metal2 [expr {$centre(MZ) - 0.15}] $vgz_y [expr {$centre(MZ) + 0.15}] -2.875
rect metal2 [expr {$centre(M10) - 0.15}] $vgz_y [expr {$centre(M10) + 0.15}] -1.075
rect metal1 [expr {$centre(M10) - 1.34}] 0.85 [expr {$centre(M10) - 0.9}] 1.325
via 2 $m8_drain -2.3
rect metal3 [expr {$m8_drain - 0.15}] $vgz_y [expr {$m8_drain + 0.15}] -2.3
via 2 $m8_drain $vgz_y

# VRS: M10 source over to M11, M11 as a diode
set vrs_y 2.6
set m10_source [expr {$centre(M10) + 1.19}]
set m11_drain [expr {$centre(M11) - 0.44}]
via 2 $m10_source 0.3
via 2 $m11_drain 0.3
rect metal3 [expr {$m10_source - 0.15}] 0.3 [expr {$m10_source + 0.15}] [expr {$vrs_y + 0.15}]
rect metal3 [expr {$m11_drain - 0.15}] 0.3 [expr {$m11_drain + 0.15}] [expr {$vrs_y + 0.15}]
rect metal3 [expr {$m10_source - 0.15}] [expr {$vrs_y - 0.15}] [expr {$m11_drain + 0.15}] [expr {$vrs_y + 0.15}]
rect metal1 [expr {$m11_drain - 0.15}] 1.1 $centre(M11) 1.575

# VDD: M8 source to its ring
rect metal1 [expr {$centre(M8) + 0.84}] -0.5 [expr {$centre(M8) + 1.12}] 0.5

# ---------------------------------------------------------------------------
# Net names
# ---------------------------------------------------------------------------

# ports in the schematic's order
pin VDD metal1 [expr {$centre(M8) + 1.12}] -1.0 [expr {$centre(M8) + 1.28}] 1.0 1
pin VSS metal1 0.1 [expr {$tap_y - 0.25}] 1.0 [expr {$tap_y + 0.25}] 1
pin N1  metal3 [expr {$n1_x - 0.15}] -6.2 [expr {$n1_x + 0.15}] -5.7 1
pin OUT metal5 19.4 [expr {$cap_bottom + 9.1}] 21.0 [expr {$cap_bottom + 10.6}] 1
pin VPB metal2 [expr {$centre(M8) - 0.15}] 2.99 [expr {$centre(M8) + 0.15}] 4.8 1

# inner nets
pin NZ  metal6 [expr {$nz_x - 0.82}] [expr {$nz_y - 0.65}] [expr {$nz_x + 0.82}] [expr {$cap_bottom + 1.0}]
pin VGZ metal2 [expr {$centre(M10) + 1.0}] [expr {$vgz_y - 0.15}] [expr {$centre(M10) + 2.0}] [expr {$vgz_y + 0.15}]
pin VRS metal3 [expr {$m10_source + 1.0}] [expr {$vrs_y - 0.15}] [expr {$m10_source + 2.0}] [expr {$vrs_y + 0.15}]

save aalca_comp
gds write aalca_comp.gds
quit -noprompt
