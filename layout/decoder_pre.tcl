# decoder_pre: the decoder's supply switches and predecoders of solidread-linebuffer drawn in Magic, four leaves of
# cells/decoder.spice: decoder_rhead (the read and write lines' header, footer and RSUP inverter), decoder_nand3 (read
# predecode), decoder_nand2 (address predecode) and decoder_ainv (address inverter).
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/decoder_pre.tcl
# Writes build/layout/decoder_{rhead,nand3,nand2,ainv}.mag and a .gds of each. Sizes are cells/decoder.spice's.
# Every leaf is HC = 8.32 um tall, the height of the column's ccpc band beside which they sit (below the decoder's
# rows, the timing block below them), with the same rails, ties and n-well edge, so that they abut in a row in any
# order (and mirrored): VSS on Metal1 at the bottom (y 0 to 0.46) over a substrate tie, VDD on Metal1 at the top
# (7.80 to 8.32) over an n-well tie, the n-well across the full width from y 6.14 up (from 2.14 in the header). Every
# device lies within 10 um of both ties (LU.a, LU.b: 20 um). Diffusion keeps 0.31 um from a side edge (N+ from a
# neighbour's n-well, P+ inside its own), the ties 0.15 (0.24 in the n-well), metal other than the rails 0.10 um.
# Ports: inputs on Metal2 at the bottom edge (from the timing block and the address pins below), outputs on Metal2
# at the top edge (up into the decoder's rows); VN on a strap that reaches both edges; VR at the top edge.
# Rectangles in um on the 5 nm grid; x across the row, y up. Gates are vertical poly lines; a line's contact pad sits
# 0.40 um above its NMOS, and a drain strip that crosses between the rows keeps 0.43 um from the nearest gate's pad
# (pad Metal1 0.13, space 0.18, half the strip 0.115).
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
# start from nothing of its own (the column's and replica's cells stay)
foreach c {decoder_rhead decoder_nand3 decoder_nand2 decoder_ainv} {
    foreach e {mag ext gds} { file delete -force $c.$e }
}
source [file join $root layout cells.tcl]
drc off
set OY 0
set HC 8.32

# the rails, ties and n-well of a leaf WC wide, the n-well from y NWY; the substrate tie under VSS unless PTIE is 0
# (pSD.j: a tie's pSD keeps 0.30 um from an NMOS gate, so N rows start at y 0.70; pSD.i: a P gate's pSD reaches
# 0.30 um past it, short of the n-well tie's nSD, so P rows end at y 7.45)
proc frame {wc nwy {ptie 1}} {
    global HC
    R m1 0 0 $wc 0.46
    if {$ptie} {
        R psd 0.15 0.06 [expr {$wc-0.15}] 0.36
        R psc 0.30 0.13 [expr {$wc-0.30}] 0.29
    }
    R nwell 0 $nwy $wc $HC
    R nsd 0.24 7.78 [expr {$wc-0.24}] 8.08
    R nsc 0.39 7.85 [expr {$wc-0.39}] 8.01
    R m1 0 7.80 $wc $HC
}
# a contact column of type T (ndc, pdc) at x from y1 to y2 (Magic cuts it into 0.16 um squares 0.18 apart), and its
# Metal1 strip of width W, 0.05 past the contact's ends unless given
proc cc {t x y1 y2 {w 0.21} {m1lo ""} {m1hi ""}} {
    R $t [expr {$x-0.08}] $y1 [expr {$x+0.08}] $y2
    if {$m1lo eq ""} { set m1lo [expr {$y1-0.05}] }
    if {$m1hi eq ""} { set m1hi [expr {$y2+0.05}] }
    R m1 [expr {$x-$w/2}] $m1lo [expr {$x+$w/2}] $m1hi
}
# a Via1 column at x from y1 to y2 (cuts 0.19 um, 0.22 apart) on a 0.23 um Metal1 strip, under Metal2
proc v1 {x y1 y2} {
    R via1 [expr {$x-0.10}] $y1 [expr {$x+0.10}] $y2
    R m1 [expr {$x-0.115}] [expr {$y1-0.05}] [expr {$x+0.115}] [expr {$y2+0.05}]
    R m2 [expr {$x-0.10}] [expr {$y1-0.05}] [expr {$x+0.10}] [expr {$y2+0.05}]
}
# a gate's contact pad at (x, y): poly 0.30, contact, Metal1 0.26 x 0.40, Via1 and Metal2 down to the bottom edge
proc gpad {x y} {
    R poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R pc [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
    R m1 [expr {$x-0.13}] [expr {$y-0.20}] [expr {$x+0.13}] [expr {$y+0.20}]
    R via1 [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
    R m2 [expr {$x-0.10}] 0 [expr {$x+0.10}] [expr {$y+0.15}]
}
# a vertical gate line L wide at x from y1 to y2
proc gl {x l y1 y2} { R poly [expr {$x-$l/2}] $y1 [expr {$x+$l/2}] $y2 }

# ---------------------------------------------------------------- decoder_ainv: A -> Y, N 0.30 | P 0.60
# P row 6.85 to 7.45 under the n-well tie, N row 0.70 to 1.00 over the substrate tie; A's pad above the N row.
# x: VSS/VDD contacts 0.465 | A 0.72 | Y 1.15 (0.43 from A's pad)
load decoder_ainv
frame 1.65 6.14
R ndiff 0.315 0.70 1.30 1.00
R pdiff 0.315 6.85 1.30 7.45
cc ndc 0.465 0.77 0.93 0.21 0.46
cc pdc 0.465 6.92 7.38 0.21 6.87 7.80
R ndc 1.07 0.77 1.23 0.93
R pdc 1.07 6.92 1.23 7.38
R m1 1.035 0.72 1.265 7.43
gl 0.72 0.13 0.52 7.63
gpad 0.72 1.40
# Y up to the top edge
v1 1.15 7.12 7.32
R m2 1.05 7.07 1.25 $HC
T A m2 0.62 0 0.82 0.20 1; port 1 index
T Y m2 1.05 [expr {$HC-0.20}] 1.25 $HC 1; port 2 index
T VDD m1 0 [expr {$HC-0.20}] 0.20 $HC 1; port 3 index
T VSS m1 0 0 0.20 0.20 1; port 4 index

# ---------------------------------------------------------------- decoder_nand2: NMOS A (foot), B (at Y); PMOS L 0.20
# N 1.0u at 0.70 to 1.70: VSS | A | n1 | B | Y; P 1.0u at 6.45 to 7.45: Y | A | VDD | B | Y. The gate lines are 0.13
# wide over the N row and 0.20 over the P row (the schematic's L), stepped at the pads. The contacted P pitch (0.58)
# sets both rows'. Y: the N drain's strip up to the right P drain, the left P drain joined on Metal2.
load decoder_nand2
frame 2.25 6.14
R ndiff 0.345 0.70 1.91 1.70
R pdiff 0.31 6.45 1.91 7.45
cc ndc 0.495 0.77 1.63 0.21 0.46
cc pdc 0.46 6.52 7.38 0.23
cc pdc 1.04 6.52 7.38 0.21 6.47 7.80
R ndc 1.68 0.77 1.84 1.63
R pdc 1.68 6.52 1.84 7.38
R m1 1.645 0.72 1.875 7.43
foreach x {0.75 1.33} {
    gl $x 0.13 0.52 2.10
    gl $x 0.20 2.10 7.63
    gpad $x 2.10
}
v1 0.46 7.12 7.32
v1 1.76 7.12 7.32
R m2 0.36 7.07 1.86 7.37
R m2 1.66 7.07 1.86 $HC
T A m2 0.65 0 0.85 0.20 1; port 1 index
T B m2 1.23 0 1.43 0.20 1; port 2 index
T Y m2 1.66 [expr {$HC-0.20}] 1.86 $HC 1; port 3 index
T VDD m1 0 [expr {$HC-0.20}] 0.20 $HC 1; port 4 index
T VSS m1 0 0 0.20 0.20 1; port 5 index

# ---------------------------------------------------------------- decoder_nand3: read predecode, the stack's foot on VN
# N 4.5u at 0.70 to 5.20 in one finger (the band's height holds it): VN | A | n1 | B | n2 | EN | Y, READ (EN) at Y;
# n1 and n2 uncontacted, 0.38 um wide. P at 6.45 to 7.45: VDD | A 0.40 | Y | B 0.40 | VDD | EN 1.0 | Y | EN 1.0 | VDD,
# the 2.0u EN PMOS in two fingers of 1.0 (the P row's height), the A and B parts 0.40 tall at the row's top (the 1.0 um
# part starts 0.23 um before EN's gate, Act.c). EN's second line joins the first at the pads, under Y's strip. VN's
# contact sits 0.42 um left of A, so VN's Metal2 strap (both edges) clears A's pad Metal2. The N row keeps 0.31 um
# from the side edges, clear of a neighbour's n-well (decoder_rhead's comes down to y 2.14).
load decoder_nand3
frame 3.30 6.14
R ndiff 0.31 0.70 2.48 5.20
R pdiff 0.475 7.05 1.76 7.45
R pdiff 1.60 6.45 2.99 7.45
# VN: contacts, Via1 and the strap
cc ndc 0.46 0.77 5.13
R via1 0.36 0.87 0.56 5.03
R m2 0.36 0 0.56 $HC
# Y: N drain to the right P drain, Via1 at the top; the left P drain by its Via1; joined on Metal2, up to the top edge
R ndc 2.25 0.77 2.41 5.13
R pdc 2.25 6.52 2.41 7.38
R m1 2.215 0.72 2.445 7.43
v1 2.33 7.14 7.34
cc pdc 1.135 7.12 7.38 0.23 6.97 7.43
v1 1.135 7.14 7.34
R m2 1.035 7.09 2.43 7.39
R m2 2.23 7.09 2.43 $HC
# VDD: the three P sources up to the rail
cc pdc 0.625 7.12 7.38 0.21 7.07 7.80
cc pdc 1.645 7.12 7.38 0.21 7.07 7.80
cc pdc 2.84 6.52 7.38 0.21 6.47 7.80
# gates: A, B, EN through both rows; EN's second finger from the pads' row; pads 0.40 above the N row
foreach x {0.88 1.39 1.90} {
    gl $x 0.13 0.52 7.63
    gpad $x 5.60
}
R poly 1.90 5.45 2.65 5.75
gl 2.585 0.13 5.45 7.63
T A m2 0.78 0 0.98 0.20 1; port 1 index
T B m2 1.29 0 1.49 0.20 1; port 2 index
T EN m2 1.80 0 2.00 0.20 1; port 3 index
T Y m2 2.23 [expr {$HC-0.20}] 2.43 $HC 1; port 4 index
T VDD m1 0 [expr {$HC-0.20}] 0.20 $HC 1; port 5 index
T VN m2 0.36 0 0.56 0.20 1; port 6 index
T VSS m1 0 0 0.20 0.20 1; port 7 index

# ---------------------------------------------------------------- decoder_rhead: header, RSUP inverter, footer
# Left to right: the RSUP inverter (P 4.0u over N 0.60u, both one finger: RSUP | RSUPB | source), its source shared
# with the header's first source and the footer's; then the header above the footer, and the substrate tie at the
# right end (the footer's gate bus takes the place of the tie under the VSS rail; every N+ lies within 10 um of it).
# Header XMh 80u/0.20u: 16 fingers of 5.0u (2.45 to 7.45, the band's height less the rails, ties and gate buses)
#   at the contacted pitch 0.58, sources (even strips) up to VDD, the eight drains (odd strips) side by side under
#   one Metal2 plate, VR, 8.4 x 5.8 um, which runs on up to the top edge: VR's path in the leaf is under 0.1 ohm
#   (about one square of Metal2 at 88 mohm/sq), under 2 mV at the 18 mA that RWL and RDL draw rising together
#   (7 mA a line at tt, 9 mA at ff_hot, benches/rhead.sp), against the header's own 0.1 V sag.
# Footer XMf 16u/0.13u: 16 fingers of 1.0u (0.62 to 1.62, under the header's gate bus) at the pitch 0.51, sources
#   to VSS, the eight drains on a Metal2 bar, VN, 7.35 x 1.0 um (at most 5 squares, 0.45 ohm, from the strap to the
#   far drain), and a Metal3 strap, VN, 1.5 um wide over the header to the top edge and down to the bottom edge
#   (0.5 ohm over the leaf's height, 5.5 squares): VN sinks a NAND3's and two first inverters' pull-down current,
#   a few mA for some tens of ps, so a few mV.
# RSUPB: the header's gate bus (poly under a Metal1 strap, a contact on every finger) and the inverter's gate; in on
#   Metal2 at the bottom edge. RSUP: the inverter's drain strip down the left edge to the footer's gate bus, poly
#   under the VSS rail, contacted at its left end (about 200 ohm into the footer's 26 fF: 5 ps).
load decoder_rhead
set WC 10.90
frame $WC 2.14 0
R psd 9.80 0.06 10.60 0.96
R psc 9.87 0.13 10.53 0.89
R m1 9.80 0 10.60 1.01
# inverter: drains at x 0.46, gate 0.86, shared source 1.15
R pdiff 0.31 3.45 1.15 7.45
R ndiff 0.31 1.02 1.15 1.62
gl 0.86 0.13 0.84 7.63
R pdc 0.38 3.52 0.54 7.38
R ndc 0.38 1.09 0.54 1.55
# RSUP: down to the footer's gate bus
R poly 0.31 0.25 0.61 0.92
R pc 0.38 0.69 0.54 0.85
R m1 0.355 0.64 0.565 7.43
R poly 0.31 0.25 9.12 0.55
# header: 16 gates at 1.44 + 0.58 k, 17 strips at 1.15 + 0.58 j
R pdiff 1.00 2.45 10.58 7.45
R poly 0.795 2.08 10.30 2.38
R m1 1.00 2.10 10.30 2.36
for {set k 0} {$k < 16} {incr k} {
    set x [expr {1.44 + 0.58*$k}]
    gl $x 0.20 2.08 7.63
    R pc [expr {$x-0.08}] 2.15 [expr {$x+0.08}] 2.31
}
for {set j 0} {$j <= 16} {incr j} {
    set x [expr {1.15 + 0.58*$j}]
    if {$j % 2 == 0} {
        cc pdc $x 2.59 7.38 0.21 2.54 7.80
    } else {
        cc pdc $x 2.59 7.38 0.23 2.54 7.43
        R via1 [expr {$x-0.10}] 2.64 [expr {$x+0.10}] 7.33
    }
}
R m2 1.60 2.54 9.98 $HC
# footer: 16 gates at 1.405 + 0.51 k, 17 strips at 1.15 + 0.51 j
R ndiff 1.00 0.62 9.46 1.62
for {set k 0} {$k < 16} {incr k} { gl [expr {1.405 + 0.51*$k}] 0.13 0.25 1.80 }
for {set j 0} {$j <= 16} {incr j} {
    set x [expr {1.15 + 0.51*$j}]
    if {$j % 2 == 0} {
        cc ndc $x 0.69 1.55 0.21 0.46 1.60
    } else {
        cc ndc $x 0.69 1.55 0.23 0.64 1.60
        R via1 [expr {$x-0.10}] 0.72 [expr {$x+0.10}] 1.52
    }
}
R m2 1.555 0.62 8.905 1.62
R via2 2.60 0.72 3.90 1.52
R m3 2.50 0 4.00 $HC
# RSUPB: Via1 on the gate strap's left end, Metal2 down to the bottom edge
R via1 1.05 2.13 1.25 2.33
R m2 1.05 0 1.25 2.38
T RSUPB m2 1.05 0 1.25 0.20 1; port 1 index
T VR m2 5.00 [expr {$HC-0.20}] 7.00 $HC 1; port 2 index
T VN m3 2.50 [expr {$HC-0.20}] 4.00 $HC 1; port 3 index
T VDD m1 0 [expr {$HC-0.20}] 0.20 $HC 1; port 4 index
T VSS m1 0 0 0.20 0.20 1; port 5 index

catch {cellname delete (UNNAMED)}
writeall force
foreach c {decoder_rhead decoder_nand3 decoder_nand2 decoder_ainv} {
    load $c
    gds write $c.gds
}
quit -noprompt
