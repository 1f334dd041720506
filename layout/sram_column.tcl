# ==============================================================================
# sram_column.tcl  Critical column leaves and tiling in Magic
# ==============================================================================

if {[info exists env(LAYOUT_DIR)]} {
    set out $env(LAYOUT_DIR)
} else {
    set out build/layout
}
file mkdir $out
drc off

# coordinates on the 5 nm grid, finer than lambda
snap internal

# ------------------------------------------------------------------------------
# Drawing helpers (micrometres)
# ------------------------------------------------------------------------------

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Contacts are painted 0.16 um square and vias 0.20 um, because Magic trims a
# 5 nm border from each via when it writes the cut.
proc cut {layer x y} {
    set half [expr {$layer in {via1 via2} ? 0.10 : 0.08}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# shape and its image through the cell centre
proc twin {layer x1 y1 x2 y2} {
    global cellW cellH
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$cellW - $x2}] [expr {$cellH - $y2}] [expr {$cellW - $x1}] [expr {$cellH - $y1}]
}

proc twincut {layer x y} {
    global cellW cellH
    cut $layer $x $y
    cut $layer [expr {$cellW - $x}] [expr {$cellH - $y}]
}

proc newcell {name} {
    load $name
    select top cell
    erase
}

# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------
# Contacts on the edges are centred on the edge, so a copy mirrored about that
# edge lands on the same shapes. The word-line pads on the side edges span the
# heights of both access gates, so the same shapes meet whether the next
# column is mirrored or not. Every shape but the N-well tie has its image
# through the cell centre, so that BL and BLB carry equal loads.

set cellW 4.62
set cellH 1.20

newcell sram_bitcell

rect nwell 1.59 -0.46 3.03 1.66

# pull-down and access strip
twin ndiff 0.98 -0.15 1.28 0.71
twin ndiff 0.98  0.71 1.13 1.05
twin ndiff 0.98  1.05 1.28 1.35

# pull-up strip
twin pdiff 1.90 -0.15 2.20 0.15
twin pdiff 1.90  0.15 2.05 0.44
twin pdiff 1.90  0.44 2.20 0.74

# substrate and well ties
twin psd 0.25 -0.25 0.65 0.25
rect nsd 2.41 -0.17 2.79 0.17

# inverter gate with its pad beside the opposite storage node
twin poly 0.80 0.24 3.13 0.37
twin poly 2.83 0.24 3.13 0.65

# word-line gate with its pad on the side edge
twin poly -0.15 0.80 1.31 0.96
twin poly -0.15 0.24 0.15 0.96

# contacts
twincut ndc 1.13 0.00
twincut ndc 1.13 0.56
twincut ndc 1.13 1.20
twincut pdc 2.05 0.00
twincut pdc 2.05 0.59
twincut pc  1.64 0.70
twincut pc  0.00 0.60
twincut psc 0.50 0.00
cut nsc 2.60 0.00

# first metal
twin m1  1.00 -0.15 1.69 0.15
twin m1  1.00  0.48 2.18 0.67
twin m1  1.56  0.64 1.72 0.83
twin m1  0.97  1.04 1.29 1.36
twin m1  1.92 -0.15 2.75 0.15
twin m1 -0.16  0.44 0.16 0.76
twin m1  0.35 -0.16 0.65 0.16

# bit lines and supplies
twin m2  1.03 -0.15 1.23 1.35
twin m2  1.44 -0.15 1.64 1.35
twin m2 -0.19  0.41 0.19 0.79
twin m2  0.40 -0.15 0.60 1.35
rect m2  1.92 -0.15 2.70 1.35

# word line and ground straps
rect m3 -0.15 0.45 [expr {$cellW + 0.15}] 0.75
twin m3  1.39 -0.15 3.23 0.15

twincut via1 1.54 0.00
twincut via1 1.13 1.20
twincut via1 2.60 0.00
twincut via1 0.00 0.60
twincut via1 0.50 0.00
twincut via2 0.00 0.60
twincut via2 1.54 0.00
twincut via2 3.08 0.00

pin BL       m2 1.03 0.40 1.23 0.80
pin BLB      m2 3.39 0.40 3.59 0.80
pin WL       m3 2.11 0.45 2.51 0.75
pin VDDARRAY m2 1.92 0.40 2.70 0.80
pin VGND     m3 2.11 -0.15 2.51 0.15
pin VSS      m2 0.40 0.40 0.60 0.80
pin VSS      m2 4.02 0.40 4.22 0.80
pin Q        m1 1.31 0.48 1.51 0.64
pin QB       m1 3.11 0.56 3.31 0.72

gds write $out/sram_bitcell.gds

# ------------------------------------------------------------------------------
# Precharge
# ------------------------------------------------------------------------------
# Drawn upward from the edge it shares with the top bitcell. The well spans
# the full width, so that it merges with the wells of the neighbours, and
# starts 0.49 um up to keep 0.24 um from the bitcell's substrate tie on that
# edge (NW.f). Over the bitcell's own well it starts at 0.46 to meet it.

newcell sram_precharge

rect nwell 0.00 0.49 $cellW 2.96
rect nwell 1.59 0.46 3.03 0.49

# equaliser, then the two bit-line pull-ups sharing the supply contact
rect pdiff 1.79 0.80 2.83 1.10
rect pdiff 0.98 1.50 3.64 2.00
rect nsd   2.09 2.33 2.53 2.67

rect poly 2.245 0.62 2.375 1.37
rect poly 1.655 1.24 1.785 2.18
rect poly 2.835 1.24 2.965 2.18
rect poly 0.16  1.24 2.965 1.37
rect poly 0.16  1.155 0.46 1.455

cut pdc 1.94 0.95
cut pdc 2.68 0.95
cut pdc 1.13 1.75
cut pdc 2.31 1.75
cut pdc 3.49 1.75
cut nsc 2.31 2.50
cut pc  0.31 1.305

rect m1 0.98 0.80 2.07 1.10
rect m1 2.55 0.80 3.64 1.10
rect m1 0.97 1.59 1.29 1.91
rect m1 2.15 1.59 2.47 1.91
rect m1 3.33 1.59 3.65 1.91
rect m1 2.15 2.34 2.47 2.66

rect m2 1.03 -0.15 1.23 1.90
rect m2 3.39 -0.15 3.59 1.90
rect m2 1.92 -0.15 2.70 2.60

foreach {x y} {1.13 0.95  3.49 0.95  1.13 1.75  2.31 1.75  3.49 1.75  2.31 2.50} {
    cut via1 $x $y
}

pin PRE_N    m1 0.15 1.145 0.47 1.465
pin BL       m2 1.03 0.20 1.23 0.60
pin BLB      m2 3.39 0.20 3.59 0.60
pin VDDARRAY m2 1.92 0.20 2.70 0.60

gds write $out/sram_precharge.gds

# ------------------------------------------------------------------------------
# Column mux leg
# ------------------------------------------------------------------------------
# Drawn downward from the edge it shares with the bottom bitcell. The
# periphery well (VDD) keeps 1.85 um from the array well (NW.b1 is 1.8 um)
# and spans the full width so that it merges with the wells of the
# neighbours.

newcell sram_colmux

rect nwell 0.00 -4.36 $cellW -2.31

# NMOS pair on SEL, PMOS pair on SEL_N, same columns of contacts
foreach {bottom top diff} {-1.37 -0.77 ndiff  -3.22 -2.62 pdiff} {
    rect $diff 0.98 $bottom 2.16 $top
    rect $diff 2.46 $bottom 3.64 $top
}
rect psd 0.15 -1.28 0.65 -0.86
rect nsd 2.09 -4.12 2.53 -3.78

foreach {top bar} {-0.59 -1.62  -2.44 -3.47} {
    rect poly 1.465 $bar 1.595 $top
    rect poly 3.025 $bar 3.155 $top
    rect poly 1.465 $bar 4.16 [expr {$bar + 0.13}]
    rect poly 3.86 [expr {$bar - 0.085}] 4.16 [expr {$bar + 0.215}]
}

foreach {y type} {-1.07 ndc  -2.92 pdc} {
    foreach x {1.13 2.01 2.61 3.49} {
        cut $type $x $y
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}
cut psc 0.50 -1.07
cut nsc 2.31 -3.95
cut pc  4.01 -1.555
cut pc  4.01 -3.405
rect m1 0.34 -1.23 0.66 -0.91

rect m2 1.03 -3.07 1.23 0.15
rect m2 3.39 -3.07 3.59 0.15
rect m2 0.40 -4.36 0.60 0.15

# The bitcell's second VSS line runs beside BLB as the first runs beside BL,
# and a Metal1 strap joins the two.
rect m2 [expr {$cellW - 0.60}] -3.07 [expr {$cellW - 0.40}] 0.15
rect m1 0.34 -0.65 [expr {$cellW - 0.34}] -0.35
cut via1 0.50 -0.50
cut via1 [expr {$cellW - 0.50}] -0.50

# Data lines jog out to the sense amplifier's columns below, which stand
# 1.68 um apart about the cell centre.
rect m2 1.91 -3.48 2.11 -0.92
rect m2 1.32 -3.48 2.11 -3.28
rect m2 1.32 -4.36 1.62 -3.28
rect m2 2.51 -3.48 2.71 -0.92
rect m2 2.51 -3.48 3.30 -3.28
rect m2 3.00 -4.36 3.30 -3.28

foreach y {-1.07 -2.92} {
    foreach x {1.13 2.01 2.61 3.49} {
        cut via1 $x $y
    }
}
cut via1 0.50 -1.07

pin SEL   m1 3.85 -1.715 4.17 -1.395
pin SEL_N m1 3.85 -3.565 4.17 -3.245
pin VDD   m1 0.00 -4.10 $cellW -3.80
pin BL    m2 1.03 -0.50 1.23 -0.20
pin BLB   m2 3.39 -0.50 3.59 -0.20
pin DL    m2 1.32 -4.36 1.62 -4.10
pin DLB   m2 3.00 -4.36 3.30 -4.10
pin VSS   m2 0.40 -0.50 0.60 -0.20

gds write $out/sram_colmux.gds

# ------------------------------------------------------------------------------
# Sense amplifier and write driver
# ------------------------------------------------------------------------------

# Both cells are 10.00 um wide with the origin at the lower-left corner.
# sense_write_draw_sense_amp and sense_write_draw_write_driver each load
# their cell (sram_sense_amp, sram_write_driver) and draw it. They write no
# file. Units are um.
#
#   cell               width   height
#   sram_sense_amp     10.00   13.85
#   sram_write_driver  10.00    4.78
#
#   cell          pin    layer    x              y
#   both          DL     Metal2   7.85 - 8.15    full height
#   both          DLB    Metal2   9.53 - 9.83    full height
#   sense amp     VSS    Metal1   full width     0 - 0.46
#   sense amp     VDD    Metal1   full width     13.39 - 13.85
#   sense amp     SAE    Metal2   0 - 2.675      0.675 - 0.905
#   sense amp     DOUT   Metal2   0 - 0.605      11.985 - 12.215
#   write driver  VDD    Metal1   full width     0 - 0.52
#   write driver  VSS    Metal1   full width     4.32 - 4.78
#   write driver  DIN    Metal2   0 - 7.505      1.705 - 1.935
#   write driver  WEN    Metal2   0 - 7.505      2.665 - 2.895
#
# The write driver is placed directly below the sense amplifier, so DL and
# DLB join by abutment and the two VSS rails and their substrate ties
# (x 0.30 - 9.70, 0.34 high, touching the shared edge) merge. The sense
# amplifier also has inner Metal1 rails (VDD at y 7.70 - 8.20, VSS at
# 12.65 - 13.15) strapped to its edge rails, VSS on Metal2 midway between DL
# and DLB (x 8.69 - 8.99) and VDD on Metal3 above it. Its top rail has no
# well under it. The write driver's N-well reaches its bottom edge under the
# VDD rail.
#
# The latch, its SN and SP inverters and their wiring are mirrored about
# x = 4.72 with DL's side on the left. An extracted 0.1 fF on SN alone moves
# the offset by about 16 mV, so nothing but DL, DLB and the supplies may
# break that symmetry.

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

# Horizontal wire that overhangs its end points enough to cover the
# vertical wires it meets
proc sense_write_hwire {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    set over [expr {$layer eq "metal1" ? 0.08 : 0.105}]
    set left  [expr {min($x1, $x2) - $over}]
    set right [expr {max($x1, $x2) + $over}]
    rect $layer $left [expr {$y - $half}] $right [expr {$y + $half}]
}

proc sense_write_vwire {layer x y1 y2 {width 0.16}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc sense_write_pad {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                            [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 with Metal1 and Metal2 landing pads
proc sense_write_via {x y {pad 0.26}} {
    set half [expr {$pad / 2.0}]
    rect metal1 [expr {$x - 0.155}] [expr {$y - $half}] \
                            [expr {$x + 0.155}] [expr {$y + $half}]
    rect metal2 [expr {$x - 0.105}] [expr {$y - 0.155}] \
                            [expr {$x + 0.105}] [expr {$y + 0.155}]
    sense_write_pad via1   $x $y 0.20
}

# Poly contact on a 0.30 um poly pad
proc sense_write_polycontact {x y} {
    sense_write_pad poly    $x $y 0.30
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.13}] \
                            [expr {$x + 0.15}] [expr {$y + 0.13}]
    sense_write_pad pc      $x $y 0.16
}

# Labels of inner nodes (port 0) name the net for probes and presets only
proc sense_write_label {name layer x1 y1 x2 y2 {port 1}} {
    box values [format %.3fum $x1] [format %.3fum $y1] \
               [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    if {$port} {
        port make
    }
}

# ------------------------------------------------------------------------------
# Transistor strips
# ------------------------------------------------------------------------------
# One diffusion strip read left to right from a list of items:
#   c        contact column
#   b        diffusion break between two contact columns
#   s        uncontacted diffusion between two gates of a stack
#   d        uncontacted diffusion as wide as a contact column
#   {g L W}  gate of length L over diffusion of width W
# The strip is aligned on its bottom edge (anchor bottom) or its top edge
# (anchor top) at y. Contacts sit gap from the gates. A contact next to a
# narrower gate is taller than that gate, and such a strip needs a gap of
# 0.14 to keep its diffusion 0.07 from the poly (Gat.d). The result lists
# one {kind x low high} per contact column, d item or gate.

proc sense_write_span {anchor y width} {
    if {$anchor eq "bottom"} {
        return [list $y [expr {$y + $width}]]
    }
    return [list [expr {$y - $width}] $y]
}

proc sense_write_strip {type x0 y anchor items {gap 0.11}} {
    if {$type eq "n"} {
        set diffusion ndiff
        set contact   ndc
        set gate      nfet
    } else {
        set diffusion pdiff
        set contact   pdc
        set gate      pfet
    }

    set count [llength $items]
    set result {}
    set x $x0
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $items $index]
        set kind [lindex $item 0]
        set before [lindex $items [expr {$index - 1}]]
        set after  [lindex $items [expr {$index + 1}]]
        if {$index == 0} {
            set before {}
        }

        switch -- $kind {
            c - b {
                if {$kind eq "c"} {
                    set columns [list [list $before $after]]
                } else {
                    set columns [list [list $before {}] [list {} $after]]
                }
                set first 1
                foreach sides $columns {
                    lassign $sides left right
                    if {!$first} {
                        set x [expr {$x + 0.21}]
                    }
                    set first 0
                    set height 0.30
                    foreach side [list $left $right] {
                        if {[lindex $side 0] eq "g"} {
                            set height [expr {max($height, [lindex $side 2])}]
                        }
                    }
                    set lead [expr {[lindex $left 0] eq "g" ? $gap : 0.07}]
                    set tail [expr {[lindex $right 0] eq "g" ? $gap : 0.07}]
                    set centre [expr {$x + $lead + 0.08}]
                    lassign [sense_write_span $anchor $y $height] low high
                    rect $diffusion [expr {$centre - 0.15}] $low \
                        [expr {$centre + 0.15}] $high
                    if {[lindex $left 0] eq "g"} {
                        lassign [sense_write_span $anchor $y [lindex $left 2]] link_low link_high
                        rect $diffusion $x $link_low [expr {$centre - 0.15}] $link_high
                    }
                    set x [expr {$centre + 0.08 + $tail}]
                    if {[lindex $right 0] eq "g"} {
                        lassign [sense_write_span $anchor $y [lindex $right 2]] link_low link_high
                        rect $diffusion [expr {$centre + 0.15}] $link_low $x $link_high
                    }
                    rect $contact [expr {$centre - 0.08}] \
                        [expr {$low + 0.07}] [expr {$centre + 0.08}] \
                        [expr {$high - 0.07}]
                    rect metal1 [expr {$centre - 0.08}] \
                        [expr {$low + 0.02}] [expr {$centre + 0.08}] \
                        [expr {$high - 0.02}]
                    lappend result [list c $centre $low $high]
                }
            }
            s - d {
                set span [expr {$kind eq "s" ? 0.20 : 0.16 + 2 * $gap}]
                set width [expr {min([lindex $before 2], [lindex $after 2])}]
                lassign [sense_write_span $anchor $y $width] low high
                rect $diffusion $x $low [expr {$x + $span}] $high
                if {$kind eq "d"} {
                    lappend result [list d [expr {$x + $span / 2.0}] $low $high]
                }
                set x [expr {$x + $span}]
            }
            g {
                lassign $item kind length width
                lassign [sense_write_span $anchor $y $width] low high
                set right [expr {$x + $length}]
                rect $gate $x $low $right $high
                rect poly $x [expr {$low - 0.18}] $right $low
                rect poly $x $high $right [expr {$high + 0.18}]
                lappend result [list g [expr {($x + $right) / 2.0}] $low $high $length]
                set x $right
            }
        }
    }
    return $result
}

# Extend a gate's poly to y (rectangle as wide as the gate)
proc sense_write_gate_to {entry y} {
    lassign $entry kind x low high length
    set half [expr {$length / 2.0}]
    if {$y < $low} {
        rect poly [expr {$x - $half}] $y [expr {$x + $half}] $low
    } else {
        rect poly [expr {$x - $half}] $high [expr {$x + $half}] $y
    }
}

# Metal1 from a contact column to y
proc sense_write_contact_to {entry y {width 0.16}} {
    lassign $entry kind x low high
    set middle [expr {($low + $high) / 2.0}]
    set end [expr {$y > $middle ? $y + 0.13 : $y - 0.13}]
    sense_write_vwire metal1 $x $middle $end $width
}

proc sense_write_x {entries index} {
    return [lindex $entries $index 1]
}

# ------------------------------------------------------------------------------
# Shared geometry
# ------------------------------------------------------------------------------

proc sense_write_value {name} {
    return [dict get {
        width          10.00
        dl              8.00
        dlb             9.68
        pin_x           7.40
        axis            4.72
        sense_height   13.85
        driver_height   4.78
    } $name]
}

# Full-width rail with its tie; edge is bottom or top. The substrate tie
# touches the edge so that it merges with the tie of the cell abutted there,
# and its contacts stay 0.10 from the edge to keep the two contact rows
# 0.20 apart (Cnt.b).
proc sense_write_rail {net edge y_edge} {
    set width [sense_write_value width]
    if {$net eq "VSS"} {
        set rail      0.46
        set tie_low   0.0
        set tie_high  0.34
        set cut_low   0.10
        set diffusion psd
        set contact   psc
    } else {
        set rail      0.52
        set tie_low   0.24
        set tie_high  0.54
        set cut_low   0.31
        set diffusion nsd
        set contact   nsc
    }
    set sign [expr {$edge eq "bottom" ? 1 : -1}]
    set rail_end [expr {$y_edge + $sign * $rail}]
    rect metal1 0 $y_edge $width $rail_end
    rect $diffusion 0.30 [expr {$y_edge + $sign * $tie_low}] \
        [expr {$width - 0.30}] [expr {$y_edge + $sign * $tie_high}]
    rect $contact 0.37 [expr {$y_edge + $sign * $cut_low}] \
        [expr {$width - 0.37}] [expr {$y_edge + $sign * ($cut_low + 0.16)}]
    sense_write_label $net metal1 0 [expr {min($y_edge, $rail_end)}] \
        $width [expr {max($y_edge, $rail_end)}]
}

proc sense_write_data_lines {height} {
    sense_write_vwire metal2 [sense_write_value dl]  0 $height 0.30
    sense_write_vwire metal2 [sense_write_value dlb] 0 $height 0.30
    sense_write_label DL  metal2 [expr {[sense_write_value dl] - 0.15}] 0 \
        [expr {[sense_write_value dl] + 0.15}] $height
    sense_write_label DLB metal2 [expr {[sense_write_value dlb] - 0.15}] 0 \
        [expr {[sense_write_value dlb] + 0.15}] $height
}

# Metal2 pin from the left edge to a via at x
proc sense_write_side_pin {name y} {
    sense_write_via [sense_write_value pin_x] $y
    rect metal2 0 [expr {$y - 0.115}] \
        [expr {[sense_write_value pin_x] + 0.105}] [expr {$y + 0.115}]
    sense_write_label $name metal2 0 [expr {$y - 0.115}] \
        [sense_write_value pin_x] [expr {$y + 0.115}]
}

# ------------------------------------------------------------------------------
# Write driver
# ------------------------------------------------------------------------------

proc sense_write_draw_write_driver {} {
    set height  [sense_write_value driver_height]
    set din_y   1.82
    set din_n_y 2.30
    set wen_y   2.78
    set stack_y 3.10
    load sram_write_driver -silent

    # rails and well
    sense_write_rail VDD bottom 0
    sense_write_rail VSS top $height
    rect nwell 0 0 [sense_write_value width] 1.79

    # input inverter
    set pmos [sense_write_strip p 0.45 0.88 bottom {c {g 0.13 0.60} c}]
    set nmos [sense_write_strip n 0.45 2.16 bottom {c {g 0.13 0.30} c}]
    sense_write_gate_to [lindex $pmos 1] 2.16
    sense_write_contact_to [lindex $pmos 0] 0.2
    sense_write_contact_to [lindex $nmos 0] [expr {$height - 0.2}]
    set inverter_out [sense_write_x $nmos 2]
    sense_write_vwire metal1 $inverter_out 0.90 2.44

    # DIN contact left of the gate, in the gap between the devices
    set gate_x [sense_write_x $nmos 1]
    rect poly 0.45 [expr {$din_y - 0.15}] $gate_x [expr {$din_y + 0.15}]
    sense_write_polycontact 0.60 $din_y
    sense_write_via 0.60 $din_y
    sense_write_pad metal1 0.60 $din_y 0.31

    # pull-down stacks, DL at the left end and DLB at the right
    set start [expr {[sense_write_value dl] - 0.15}]
    set stack [sense_write_strip n $start $stack_y bottom \
        {c {g 0.13 1.0} s {g 0.13 1.0} c {g 0.13 1.0} s {g 0.13 1.0} c}]
    lassign $stack dl_contact gate_din_n gate_wen_left vss_contact \
        gate_wen_right gate_din dlb_contact
    sense_write_contact_to $vss_contact [expr {$height - 0.2}]
    foreach entry [list $dl_contact $dlb_contact] {
        sense_write_via [lindex $entry 1] [expr {$stack_y + 0.5}]
    }

    # WEN joins both enable gates below the strip
    set bar_low [expr {$wen_y - 0.15}]
    sense_write_gate_to $gate_wen_left $bar_low
    sense_write_gate_to $gate_wen_right $bar_low
    rect poly [expr {[lindex $gate_wen_left 1] - 0.065}] $bar_low \
        [expr {[lindex $gate_wen_right 1] + 0.065}] [expr {$wen_y + 0.15}]
    sense_write_polycontact [lindex $vss_contact 1] $wen_y
    sense_write_hwire metal1 $wen_y [sense_write_value pin_x] [lindex $vss_contact 1]
    sense_write_side_pin WEN $wen_y

    # DIN_N from the inverter to the DL stack
    sense_write_gate_to $gate_din_n $din_n_y
    sense_write_polycontact [lindex $gate_din_n 1] $din_n_y
    sense_write_hwire metal1 $din_n_y $inverter_out [lindex $gate_din_n 1]

    # DIN to the inverter and the DLB stack
    sense_write_gate_to $gate_din $din_y
    sense_write_polycontact [lindex $gate_din 1] $din_y
    sense_write_hwire metal1 $din_y [sense_write_value pin_x] [lindex $gate_din 1]
    sense_write_side_pin DIN $din_y

    sense_write_data_lines $height
    select top cell
}

# ------------------------------------------------------------------------------
# Sense amplifier
# ------------------------------------------------------------------------------

# Vertical poly dummy of length L between y1 and y2, centred on x
proc sense_write_dummy {x length y1 y2} {
    set half [expr {$length / 2.0}]
    rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Metal2 strap between two vias on one column. Its Metal1 pads are 0.30
# high to meet the minimum area (M1.d) on a short contact.
proc sense_write_strap {x y1 y2} {
    sense_write_via $x $y1 0.30
    sense_write_via $x $y2 0.30
    sense_write_vwire metal2 $x $y1 $y2 0.21
}

proc sense_write_middle {entry} {
    return [expr {([lindex $entry 2] + [lindex $entry 3]) / 2.0}]
}

proc sense_write_draw_sense_amp {} {
    set height [sense_write_value sense_height]
    set width  [sense_write_value width]
    set c      [sense_write_value axis]
    load sram_sense_amp -silent

    # row heights, bottom to top
    set pin_y        0.79
    set dl_y         0.80
    set dlb_y        1.22
    set input_y      1.60
    set tail_y       3.15
    set tail_vss_y   3.40
    set sae_y        3.98
    set x_jog_y      4.05
    set cross_n_y    4.30
    set sn_y         5.20
    set sp_y         5.65
    set well_y       5.90
    set x_p_y        6.05
    set cross_p_top  6.85
    set bar_y        7.36
    set rail_y       7.95
    set gate_y       8.51
    set out_p_y      8.85
    set out_n_y     12.40
    set vss_top_y   12.90

    # rails, ties and well
    sense_write_rail VSS bottom 0
    rect metal1 0 [expr {$rail_y - 0.25}] $width [expr {$rail_y + 0.25}]
    rect nsd 0.30 [expr {$rail_y - 0.15}] [expr {$width - 0.30}] [expr {$rail_y + 0.15}]
    rect nsc 0.37 [expr {$rail_y - 0.08}] [expr {$width - 0.37}] [expr {$rail_y + 0.08}]
    rect nwell 0 $well_y $width [expr {$out_p_y + 1.51}]
    rect metal1 0 [expr {$vss_top_y - 0.25}] $width [expr {$vss_top_y + 0.25}]
    rect psd 0.30 [expr {$vss_top_y - 0.15}] [expr {$width - 0.30}] [expr {$vss_top_y + 0.15}]
    rect psc 0.37 [expr {$vss_top_y - 0.08}] [expr {$width - 0.37}] [expr {$vss_top_y + 0.08}]
    rect metal1 0 [expr {$height - 0.46}] $width $height
    sense_write_label VDD metal1 0 [expr {$height - 0.46}] $width $height

    # Supply straps between DL and DLB: VSS on Metal2 midway, so that both
    # data lines see the same shield, and VDD on Metal3 above it.
    set strap [expr {([sense_write_value dl] + [sense_write_value dlb]) / 2.0}]
    sense_write_vwire metal2 $strap 0.10 [expr {$vss_top_y + 0.10}] 0.30
    sense_write_via $strap 0.23
    sense_write_via $strap $vss_top_y
    set vdd_x 7.30
    set top_y [expr {$height - 0.23}]
    foreach {x y} [list $vdd_x $rail_y $strap $top_y] {
        sense_write_via $x $y
        sense_write_pad metal2 $x $y 0.40
        sense_write_pad via2   $x $y 0.20
        sense_write_pad metal3 $x $y 0.40
    }
    sense_write_hwire metal3 $rail_y $vdd_x $strap 0.30

    # VDD shield between DL and the right SAE riser
    sense_write_vwire metal2 $vdd_x [expr {$sae_y - 0.30}] $rail_y 0.21
    sense_write_vwire metal3 $strap $rail_y $top_y 0.30

    # DL and DLB runs, equal in length and below the whole core
    rect metal1 [expr {$c - 1.36}] [expr {$dl_y - 0.10}] [sense_write_value dl] [expr {$dl_y + 0.10}]
    sense_write_via [sense_write_value dl] $dl_y
    rect metal1 [expr {$c + 0.17}] [expr {$dlb_y - 0.10}] [sense_write_value dlb] [expr {$dlb_y + 0.10}]
    sense_write_via [sense_write_value dlb] $dlb_y

    # input pair with TAIL on the axis, poly dummies at both ends
    set input [sense_write_strip n [expr {$c - 0.79}] $input_y bottom \
        {c {g 0.26 1.0} c {g 0.26 1.0} c}]
    lassign $input x1_in dl_gate tail_in dlb_gate x2_in
    sense_write_gate_to $dl_gate [expr {$dl_y + 0.15}]
    sense_write_polycontact [lindex $dl_gate 1] $dl_y
    sense_write_gate_to $dlb_gate [expr {$dlb_y + 0.15}]
    sense_write_polycontact [lindex $dlb_gate 1] $dlb_y
    foreach side {-1 1} {
        sense_write_dummy [expr {$c + $side * 1.07}] 0.26 [expr {$input_y - 0.18}] \
            [expr {$input_y + 1.18}]
    }

    # tail, two fingers on SAE above the input pair
    set tail [sense_write_strip n [expr {$c - 0.66}] $tail_y bottom \
        {c {g 0.13 0.5} c {g 0.13 0.5} c}]
    lassign $tail tail_vss_left tail_gate_left tail_mid tail_gate_right tail_vss_right
    rect metal1 [expr {$c - 0.08}] [sense_write_middle $tail_in] [expr {$c + 0.08}] \
        [sense_write_middle $tail_mid]
    set bar_low [expr {$tail_y + 0.68}]
    sense_write_gate_to $tail_gate_left $bar_low
    sense_write_gate_to $tail_gate_right $bar_low
    rect poly [expr {$c - 0.37}] $bar_low [expr {$c + 0.37}] [expr {$bar_low + 0.30}]
    sense_write_polycontact $c $sae_y

    # tail sources out to Metal2 drops onto the VSS rail
    foreach entry [list $tail_vss_left $tail_vss_right] side {-1 1} {
        set drop [expr {$c + $side * 1.50}]
        sense_write_hwire metal1 $tail_vss_y [lindex $entry 1] $drop
        sense_write_via $drop $tail_vss_y
        sense_write_via $drop 0.23
        sense_write_vwire metal2 $drop 0.23 $tail_vss_y 0.21
    }

    # SAE across the core on Metal1, with mirrored risers to the reset bar
    set riser 2.15
    rect metal1 [expr {$c - $riser - 0.155}] [expr {$sae_y - 0.13}] \
        [expr {$c + $riser + 0.155}] [expr {$sae_y + 0.13}]
    foreach side {-1 1} {
        set x [expr {$c + $side * $riser}]
        sense_write_via $x $sae_y
        sense_write_via $x $bar_y 0.30
        sense_write_vwire metal2 $x $sae_y $bar_y 0.21
        sense_write_polycontact $x $bar_y
    }
    set pin_x [expr {$c - $riser}]
    sense_write_vwire metal2 $pin_x $pin_y $sae_y 0.21
    rect metal2 0 [expr {$pin_y - 0.115}] [expr {$pin_x + 0.105}] [expr {$pin_y + 0.115}]
    sense_write_label SAE metal2 0 [expr {$pin_y - 0.115}] 0.60 [expr {$pin_y + 0.115}]

    # cross-coupled NMOS, X outside and SN, SP toward the axis
    set cross_items {c {g 0.13 0.6} c}
    set cross_left  [sense_write_strip n [expr {$c - 1.29}] $cross_n_y bottom $cross_items 0.14]
    set cross_right [sense_write_strip n [expr {$c + 0.42}] $cross_n_y bottom $cross_items 0.14]
    set cross_n_mid [sense_write_middle [lindex $cross_left 0]]

    # PMOS row: X reset, cross PMOS, SN and SP reset, mirrored about the axis
    set p_items {c {g 0.13 0.3} c {g 0.13 0.6} c {g 0.13 0.3} c {g 0.13 0.3} c
                 {g 0.13 0.6} c {g 0.13 0.3} c}
    set prow [sense_write_strip p [expr {$c - 1.86}] $cross_p_top top $p_items 0.14]
    sense_write_gate_to [lindex $cross_left 1] [lindex $prow 3 2]
    sense_write_gate_to [lindex $cross_right 1] [lindex $prow 9 2]
    foreach index {2 6 10} {
        sense_write_contact_to [lindex $prow $index] $rail_y
    }

    # X1 and X2 from the input pair to the cross NMOS and the reset PMOS
    foreach side {-1 1} in_entry [list $x1_in $x2_in] \
            n_entry [list [lindex $cross_left 0] [lindex $cross_right 2]] \
            p_entry [list [lindex $prow 0] [lindex $prow 12]] {
        set x_in [lindex $in_entry 1]
        set x_n  [lindex $n_entry 1]
        set x_p  [lindex $p_entry 1]
        set y_in [sense_write_middle $in_entry]
        set y_p  [sense_write_middle $p_entry]
        sense_write_via $x_in $y_in
        sense_write_vwire metal2 $x_in $y_in $x_jog_y 0.21
        sense_write_hwire metal2 $x_jog_y $x_in $x_n 0.23
        sense_write_vwire metal2 $x_n $x_jog_y $x_p_y 0.21
        sense_write_via $x_n $cross_n_mid
        sense_write_hwire metal2 $x_p_y $x_n $x_p 0.23
        sense_write_vwire metal2 $x_p $x_p_y $y_p 0.21
        sense_write_via $x_p $y_p 0.30
    }

    # SN and SP: drain straps that rise on to the output inverters
    foreach side {-1 1} n_entry [list [lindex $cross_left 2] [lindex $cross_right 0]] \
            p_entry [list [lindex $prow 4] [lindex $prow 8]] {
        set x [lindex $n_entry 1]
        sense_write_via $x $cross_n_mid
        sense_write_via $x [sense_write_middle $p_entry]
        sense_write_vwire metal2 $x $cross_n_mid $gate_y 0.21
        sense_write_via $x $gate_y
    }

    # cross gates: SN on the right pair, SP on the left, one track each
    set sn_x [lindex $cross_left 2 1]
    set sp_x [lindex $cross_right 0 1]
    sense_write_via $sn_x $sn_y
    sense_write_polycontact [lindex $cross_right 1 1] $sn_y
    sense_write_hwire metal1 $sn_y $sn_x [lindex $cross_right 1 1]
    sense_write_via $sp_x $sp_y
    sense_write_polycontact [lindex $cross_left 1 1] $sp_y
    sense_write_hwire metal1 $sp_y [lindex $cross_left 1 1] $sp_x
    sense_write_label SN metal2 [expr {$sn_x - 0.1}] [expr {$sp_y + 0.2}] \
        [expr {$sn_x + 0.1}] [expr {$sp_y + 0.4}] 0
    sense_write_label SP metal2 [expr {$sp_x - 0.1}] [expr {$sp_y + 0.2}] \
        [expr {$sp_x + 0.1}] [expr {$sp_y + 0.4}] 0

    # reset gates joined by a poly bar above the row
    foreach index {1 5 7 11} {
        sense_write_gate_to [lindex $prow $index] [expr {$bar_y - 0.15}]
    }
    rect poly [expr {$c - $riser - 0.15}] [expr {$bar_y - 0.15}] \
        [expr {$c + $riser + 0.15}] [expr {$bar_y + 0.15}]

    # output stage: NOR latch's QN side and the buffer, the SN and SP
    # inverters on the axis, then the latch's Q side
    set left_p [sense_write_strip p 0.35 $out_p_y bottom \
        {c {g 0.13 1.2} b {g 0.13 0.6} c {g 0.13 0.6} d {g 0.13 0.6} c} 0.14]
    set left_n [sense_write_strip n 0.35 $out_n_y top \
        {c {g 0.13 0.6} b {g 0.13 0.3} c {g 0.13 0.3} c {g 0.13 0.3} c} 0.14]
    set pair_p [sense_write_strip p [expr {$c - 0.98}] $out_p_y bottom \
        {c {g 0.13 0.6} c {g 0.13 0.6} c} 0.27]
    set pair_n [sense_write_strip n [expr {$c - 0.98}] $out_n_y top \
        {c {g 0.13 0.15} c {g 0.13 0.15} c} 0.27]
    set right_p [sense_write_strip p 6.00 $out_p_y bottom \
        {c {g 0.13 0.6} d {g 0.13 0.6} c} 0.14]
    set right_n [sense_write_strip n 6.00 $out_n_y top \
        {c {g 0.13 0.3} c {g 0.13 0.3} c} 0.14]
    set names {dout gate_qbuf supply_1 qbuf gate_q_buffer supply_2 gate_snb qn_n
               gate_q_nor qn_p snb gate_sn supply_4 gate_sp spb
               q_p gate_qn q_n gate_spb supply_3}
    foreach name $names n_entry [concat $left_n $pair_n $right_n] \
            p_entry [concat $left_p $pair_p $right_p] {
        set n($name) $n_entry
        set p($name) $p_entry
    }
    foreach name {gate_qbuf gate_q_buffer gate_snb gate_q_nor gate_sn gate_sp gate_qn gate_spb} {
        sense_write_gate_to $p($name) [lindex $n($name) 2]
    }
    foreach name {supply_1 supply_2 supply_3 supply_4} {
        sense_write_contact_to $p($name) $rail_y
        sense_write_contact_to $n($name) $vss_top_y
    }
    foreach name {qn_p q_p} {
        sense_write_contact_to $n($name) $vss_top_y
    }

    # SN and SP gate contacts below the PMOS row
    foreach name {gate_sn gate_sp} strap [list $sn_x $sp_x] {
        set x [lindex $p($name) 1]
        sense_write_gate_to $p($name) [expr {$gate_y - 0.15}]
        sense_write_polycontact $x $gate_y
        rect metal1 [expr {min($x, $strap) - 0.155}] [expr {$gate_y - 0.13}] \
            [expr {max($x, $strap) + 0.155}] [expr {$gate_y + 0.13}]
    }

    # gap tracks
    set track_a [expr {$out_p_y + 1.55}]
    set track_b [expr {$track_a + 0.50}]
    set track_c [expr {$track_b + 0.50}]

    foreach name {dout qbuf snb spb} {
        sense_write_strap [lindex $p($name) 1] [sense_write_middle $p($name)] \
            [sense_write_middle $n($name)]
    }
    foreach {name track} [list qn_n $track_a q_n $track_b] {
        sense_write_strap [lindex $n($name) 1] $track [sense_write_middle $n($name)]
    }
    foreach {name track} [list qn_p $track_a q_p $track_b] {
        sense_write_strap [lindex $p($name) 1] [sense_write_middle $p($name)] $track
    }
    foreach {name track} [list qbuf $track_a snb $track_c spb $track_c] {
        sense_write_via [lindex $p($name) 1] $track
    }
    foreach {name track} [list gate_qbuf $track_a gate_q_buffer $track_b gate_snb $track_c \
                              gate_q_nor $track_b gate_qn $track_a gate_spb $track_c] {
        sense_write_polycontact [lindex $p($name) 1] $track
    }
    sense_write_hwire metal1 $track_a [lindex $p(gate_qbuf) 1] [lindex $p(qbuf) 1]
    sense_write_hwire metal1 $track_a [lindex $p(qn_n) 1] [lindex $p(gate_qn) 1]
    sense_write_hwire metal1 $track_b [lindex $p(gate_q_buffer) 1] [lindex $p(q_n) 1]
    sense_write_hwire metal1 $track_c [lindex $p(gate_snb) 1] [lindex $p(snb) 1]
    sense_write_hwire metal1 $track_c [lindex $p(spb) 1] [lindex $p(gate_spb) 1]
    sense_write_label Q  metal1 [lindex $p(gate_q_buffer) 1] [expr {$track_b - 0.1}] \
        [lindex $p(gate_q_nor) 1] [expr {$track_b + 0.1}] 0
    sense_write_label QN metal1 [lindex $p(qn_n) 1] [expr {$track_a - 0.1}] \
        [lindex $p(qn_p) 1] [expr {$track_a + 0.1}] 0

    # DOUT pin beside the NMOS row
    set dout_x [lindex $n(dout) 1]
    set dout_y [sense_write_middle $n(dout)]
    rect metal2 0 [expr {$dout_y - 0.115}] \
        [expr {$dout_x + 0.105}] [expr {$dout_y + 0.115}]
    sense_write_label DOUT metal2 0 [expr {$dout_y - 0.115}] $dout_x [expr {$dout_y + 0.115}]

    sense_write_data_lines $height
    select top cell
}

sense_write_draw_sense_amp
gds write $out/sram_sense_amp.gds
sense_write_draw_write_driver
gds write $out/sram_write_driver.gds

proc height {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# pin of a placed cell, copied to the column
proc repin {cell name x y} {
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    load sram_critical_column
    pin $name m2 [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
}

# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------
# The mux's top edge is y = 0. Row i from the bottom holds xcell(15-i),
# flipped on odd rows so that each pair of rows shares its edge contacts.
# The sense amplifier (10 um wide) is placed so that its DL and DLB columns
# (8.00 and 9.68 um from its left edge) stand symmetric about the bit lines,
# with its top VDD rail (0.46 um) over the mux's, and the write driver abuts
# it below.

set senseX  [expr {$cellW / 2 - 8.84}]
set senseR  [expr {$senseX + 10.00}]
set senseY  [expr {-3.85 - [height sram_sense_amp]}]
set writeY  [expr {$senseY - [height sram_write_driver]}]

proc place {cell name x y {orient ""}} {
    box 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
    identify $name
}

newcell sram_critical_column

place sram_colmux xmux 0 0
for {set row 0} {$row < 16} {incr row} {
    set index [expr {15 - $row}]
    if {$row % 2} {
        place sram_bitcell xcell$index 0 [expr {($row + 1) * $cellH}] v
    } else {
        place sram_bitcell xcell$index 0 [expr {$row * $cellH}]
    }
    set y [expr {$row * $cellH}]
    pin WL$index m3 2.11 [expr {$y + 0.45}] 2.51 [expr {$y + 0.75}]
}
set arrayTop [expr {16 * $cellH}]
place sram_precharge    xpre 0 $arrayTop
place sram_sense_amp    xsa  $senseX $senseY
place sram_write_driver xwd  $senseX $writeY

# VSS down the left side to the rail shared by the sense amplifier and driver
rect m2 [expr {$senseX - 0.50}] -2.20 0.60 -2.00
rect m2 [expr {$senseX - 0.50}] [expr {$senseY + 0.08}] [expr {$senseX - 0.30}] -2.00
rect m1 [expr {$senseX - 0.55}] $senseY $senseX [expr {$senseY + 0.46}]
cut via1 [expr {$senseX - 0.40}] [expr {$senseY + 0.23}]

# VDD down the right side to the driver's bottom rail
rect m1 $senseR -4.31 [expr {$senseR + 0.60}] -3.85
rect m1 $senseR $writeY [expr {$senseR + 0.60}] [expr {$writeY + 0.46}]
rect m2 [expr {$senseR + 0.25}] [expr {$writeY + 0.08}] [expr {$senseR + 0.55}] -3.93
cut via1 [expr {$senseR + 0.40}] -4.08
cut via1 [expr {$senseR + 0.40}] [expr {$writeY + 0.23}]

pin BL       m2  1.03   9.80   1.23  10.20
pin BLB      m2  3.39   9.80   3.59  10.20
pin VDDARRAY m2  1.92   9.80   2.70  10.20
pin VGND     m2  1.44   9.80   1.64  10.20
pin VSS      m2  0.40   9.80   0.60  10.20
pin PRE_N    m1  0.15 [expr {$arrayTop + 1.145}] 0.47 [expr {$arrayTop + 1.465}]
pin SEL      m1  3.85  -1.715  4.17  -1.395
pin SEL_N    m1  3.85  -3.565  4.17  -3.245
pin VDD      m2 [expr {$senseR + 0.25}] -10.20 [expr {$senseR + 0.55}] -9.80
pin DL       m2  1.32  -4.36   1.62  -4.10
pin DLB      m2  3.00  -4.36   3.30  -4.10
repin sram_sense_amp    SAE  $senseX $senseY
repin sram_sense_amp    DOUT $senseX $senseY
repin sram_write_driver DIN  $senseX $writeY
repin sram_write_driver WEN  $senseX $writeY

gds write $out/sram_critical_column.gds

# ------------------------------------------------------------------------------
# Tiles
# ------------------------------------------------------------------------------
# Odd columns are mirrored about their left edge and odd rows about their
# bottom edge, as in the array, so that neighbours meet on shared edges. The
# tiles are only checked for DRC.

proc orientation {column row} {
    return [lindex {{} v h 180} [expr {2 * ($column % 2) + $row % 2}]]
}

proc place_tiled {cell name column row y} {
    global cellW
    set x [expr {($column + $column % 2) * $cellW}]
    place $cell $name $x $y [orientation $column $row]
}

proc place_cells {columns rows} {
    global cellH
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {($row + $row % 2) * $cellH}]
            place_tiled sram_bitcell xcell${column}_$row $column $row $y
        }
    }
}

newcell sram_tile_bitcell
place_cells 4 2
gds write $out/sram_tile_bitcell.gds

newcell sram_tile_slice
place_cells 4 2
for {set column 0} {$column < 4} {incr column} {
    place_tiled sram_colmux    xmux$column $column 0 0
    place_tiled sram_precharge xpre$column $column 0 [expr {2 * $cellH}]
}
gds write $out/sram_tile_slice.gds

quit -noprompt
