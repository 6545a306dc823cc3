# cells: the column's two leaf cells, the 10T bitcell and the ccpc, each drawn by one procedure, sourced by
# layout/column.tcl (the data column, tied = 0) and layout/replica.tcl (the replica column, tied = 1). With tied the
# procedures draw only what the replica's circuit changes, each difference marked 'tied' below: the cell's write
# port held (WWL at VDD, WBL at VSS, WBLB at VDD) and the ccpc enabled by EN, with no write bitlines, no DOUT pin,
# and nothing but the read wordlines and RDL's own track reaching the side edges (design review R26).
# Rectangles in um on the 5 nm grid; x runs across the column (wordlines, Metal3), y along it (bitlines, Metal2).
# The cell is mirrored about the column axis x = 2.55 wherever the circuit is: both read stacks, the read bitlines,
# TP1/TP2 and M7/M8.
set W 5.10 ;# column pitch: two 0.6 um read stacks, the 6T core and four bitline tracks
# row pitch: read drains and substrate tie, both wordline gates, NMOS row, two cross-couple tracks, PMOS row,
# n-well tie
set H 3.05

# Via1 cuts of different nets stay at least 0.23 um apart: Magic's GDS reader closes gaps of 0.22 um (V1.b's
# minimum) between Via1 cuts, which joined the NMOS pair's three drains into one net (doc/design_notes.md).
# OY shifts what R and L draw along y (the ccpc's devices are drawn at their own origin, then moved down)
set OY 0
proc R {l x1 y1 x2 y2} {
    global OY
    box ${x1}um [expr {$y1+$OY}]um ${x2}um [expr {$y2+$OY}]um; paint $l
}
# a rectangle and its mirror image about the column axis
proc S {l x1 y1 x2 y2} {
    global W
    R $l $x1 $y1 $x2 $y2
    R $l [expr {$W - $x2}] $y1 [expr {$W - $x1}] $y2
}
proc L {name l x y {port 0}} {
    global OY
    set y [expr {$y+$OY}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.1um 0 0 0 c $l
    if {$port} { port make }
}
# a port or probe label on a piece of metal drawn in the top cell itself, over the subcell's wire
proc T {name l x1 y1 x2 y2 {port 0}} {
    R $l $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $l
    if {$port} { port make }
}
set CY -1.20 ;# the ccpc band: the ccpc's devices are drawn from y -7.12 to 0 and moved down by CY

# ---------------------------------------------------------------- the array: the ccpc below row 0, rows mirrored in pairs
# places the ccpc at the origin and sixteen cells above it, odd rows flipped so that neighbours share a rail, named
# PREFIX0..15 (the schematic's instance names) and xpu
proc place_array {cell ccpc prefix} {
    global H
    getcell $ccpc child 0 0 parent 0 0
    identify xpu
    for {set r 0} {$r < 16} {incr r} {
        if {$r % 2 == 0} {
            getcell $cell child 0 0 parent 0 [expr {$r*$H}]um
        } else {
            getcell $cell v child 0 0 parent 0 [expr {($r+1)*$H}]um
        }
        identify $prefix$r
    }
}

# ---------------------------------------------------------------- bitcell (row 0 orientation: read drains below)
proc draw_bitcell {name tied} {
    global W H
    # y = 0 is a row-pair boundary: the read stacks' bitline drains (shared with the mirrored row), the VSS rail and
    # substrate tie between them; y = H is the boundary inside the pair: the VDD rail and n-well tie. Across x:
    # RBL's stack | QB gate line | Q strap | access | WBL || WBLB | access | QB strap | Q gate line | RBLB's stack.
    load $name
    # read stacks, vertical on the side edges, 0.60 wide: RBL drain at y = 0, RWL gate, QB gate, VSS source
    S ndiff 0.30 -0.15 0.90 0.73
    S ndiff 0.30 0.73 0.97 1.25
    S ndc 0.37 -0.08 0.53 0.08
    S m1 0.24 -0.15 0.56 0.15
    if {$tied} {
        # tied: RBLB's stack (gated by Q, held at 0) never conducts; its drains get no Via1 and RBLB no Metal2 over the
        # rows, so the replica's rising line carries only the ccpc, the DET stage, its reset and the designed lag
        R via1 0.35 -0.10 0.55 0.10
    } else {
        S via1 0.35 -0.10 0.55 0.10
    }
    # read wordline: one poly line across the cell gates both stacks, strapped on the axis to Metal3
    R poly 0 0.22 $W 0.35
    R poly 2.40 0.22 2.70 0.57
    R pc 2.47 0.34 2.63 0.50
    R m1 2.36 0.29 2.74 0.57
    R via1 2.45 0.33 2.65 0.53
    R m2 2.36 0.27 2.74 0.65
    R via2 2.45 0.40 2.65 0.60
    R m3 0 0.40 $W 0.60
    # storage-gated stack gates: the QB line turns under RBL's stack, the Q line under RBLB's
    S poly 0.12 0.53 1.17 0.66
    # NMOS row: pull-down 0.30 (VSS shared with the stack's source), access 0.40; WBL's contact nearest the axis
    S ndiff 0.97 0.95 1.62 1.25
    S ndiff 1.42 0.95 2.16 1.35
    S ndc 0.74 0.80 0.90 0.96
    S ndc 1.42 1.02 1.58 1.18
    S ndc 1.93 1.07 2.09 1.23
    S poly 1.04 0.53 1.17 2.72
    S poly 1.69 0.75 1.82 1.53
    # write wordline: poly below the NMOS row joins both access gates, strapped on the axis to Metal3
    R poly 1.69 0.75 3.41 0.88
    R poly 2.40 0.75 2.70 1.10
    R pc 2.47 0.87 2.63 1.03
    R m1 2.36 0.84 2.74 1.10
    R via1 2.45 0.88 2.65 1.08
    R m2 2.36 0.86 2.74 1.24
    R via2 2.45 0.94 2.65 1.14
    if {$tied} {
        # tied: the write wordline held high by a Via3 to the VDD strap on the axis; its Metal3 is a pad that stops
        # short of the side edges, so an abutted array's write wordlines end at the replica's edge
        R m3 2.30 0.89 2.80 1.19
        R via3 2.45 0.94 2.65 1.14
    } else {
        R m3 0 0.94 $W 1.14
    }
    # cross-couple on two poly tracks above the NMOS row: QB line (left) to the QB strap, Q line (right) to the Q strap
    R poly 1.04 1.71 3.75 1.84
    R poly 3.45 1.71 3.75 2.01
    R pc 3.52 1.78 3.68 1.94
    R poly 1.35 2.19 4.06 2.32
    R poly 1.35 2.02 1.65 2.32
    R pc 1.42 2.09 1.58 2.25
    # PMOS row 0.15 with 0.30 contact landings: VDD | QB gate | Q
    S pdiff 0.67 2.39 1.65 2.54
    S pdiff 0.67 2.39 0.97 2.69
    S pdiff 1.35 2.39 1.65 2.69
    S pdc 0.74 2.46 0.90 2.62
    S pdc 1.42 2.46 1.58 2.62
    # storage straps, NMOS drain to PMOS drain through the cross-couple contact: Q left, QB right
    S m1 1.42 0.97 1.58 2.67
    # VSS: the stacks' source contact over the QB line and down to the rail; VDD: the PMOS source the same way up;
    # the rails stop 0.45 um short of RBL
    S m1 0.74 0.75 1.16 1.01
    S m1 1.00 -0.11 1.16 1.01
    S m1 0.74 2.41 1.16 2.67
    S m1 1.00 2.41 1.16 $H
    R m1 1.00 -0.11 [expr {$W-1.00}] 0.11
    R m1 1.00 [expr {$H-0.11}] [expr {$W-1.00}] [expr {$H+0.11}]
    # ties: substrate tie under the VSS rail between the stacks, n-well tie under the VDD rail; shared with the
    # mirrored neighbour
    R psd 1.30 -0.15 3.80 0.15
    foreach x {1.50 2.05 3.05 3.60} { R psc [expr {$x-0.08}] -0.08 [expr {$x+0.08}] 0.08 }
    R nsd 0.30 [expr {$H-0.15}] 4.80 [expr {$H+0.15}]
    foreach x {1.35 1.85 3.25 3.75} { R nsc [expr {$x-0.08}] [expr {$H-0.08}] [expr {$x+0.08}] [expr {$H+0.08}] }
    R nwell 0 1.70 $W [expr {$H+0.39}]
    # WBL's contact
    S m1 1.89 0.96 2.13 1.34
    S via1 1.91 1.05 2.11 1.25
    # bitlines on Metal2: RBL over its stack's drains, WBL beside the axis; nothing else within 0.56 um of RBL on Metal2
    if {$tied} { R m2 0.35 -0.15 0.55 $H } else { S m2 0.35 -0.15 0.55 $H }
    S m2 1.91 0 2.11 $H
    if {$tied} {
        # tied: WBL held at VSS and WBLB at VDD, each by a Via1 to its rail (WBL's Metal2 reaches past the VSS edge
        # to enclose it in the rows at the column's ends)
        R m2 1.91 -0.15 2.11 0
        R via1 1.91 -0.10 2.11 0.10
        R via1 2.99 [expr {$H-0.10}] 3.19 [expr {$H+0.10}]
    }
    # power straps on Metal4 (VSS at x 1.30 and 3.80, VDD on the axis), a via stack on each rail
    foreach {x y} [list 1.30 0 3.80 0 2.55 $H] {
        R via1 [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
        R m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
        R via2 [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
        R m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
        R via3 [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
        R m4 [expr {$x-0.10}] -0.15 [expr {$x+0.10}] [expr {$H+0.15}]
    }
    L Q m1 1.50 1.50
    L QB m1 3.60 1.50
    if {!$tied} { L WBL m2 2.01 1.60 1 }
    L RBL m2 0.45 1.60 1
    if {!$tied} { L RBLB m2 4.65 1.60 1 }
    if {!$tied} {
        L WBLB m2 3.09 1.60 1
        L WWL m3 0.30 1.04 1
    }
    L RWL m3 0.30 0.50 1
    L VSS m1 1.10 0 1
    L VDD m1 1.10 $H 1
}

# ---------------------------------------------------------------- ccpc (devices drawn from y -7.12 to 0, moved down by CY)
# Above the devices a band where the bitline pairs change sides: the cell brings RBL/RBLB in at the side edges and
# WBL/WBLB beside the axis, the ccpc takes RBL/RBLB beside the axis and WBL/WBLB at the side edges.
proc draw_ccpc {name tied} {
    global W CY OY
    load $name
    set OY $CY
    # VSS rail and substrate tie at the top, VDD rail and n-well tie at the bottom
    R psd 0.30 -0.15 4.80 0.15
    foreach x {0.55 1.55 2.55 3.55 4.55} { R psc [expr {$x-0.08}] -0.08 [expr {$x+0.08}] 0.08 }
    R m1 0 -0.11 $W 0.11
    R nsd 0.30 -6.88 4.80 -6.58
    foreach x {0.55 1.55 2.55 3.55 4.55} { R nsc [expr {$x-0.08}] -6.81 [expr {$x+0.08}] -6.65 }
    R m1 0 -6.84 $W -6.62
    R nwell -0.20 -7.12 [expr {$W+0.20}] -2.44
    # output inverters, identical, mirrored: DOUTB = not RBL (left), DOUT = not RBLB (right). Their widths (cells/ccpc.sch)
    # grow away from the gate hooks; the contacts below sit where WN >= 0.64 and WP >= 0.45 um still cover them.
    set WN 1.0
    set WP 0.6
    S ndiff 0.15 [expr {-0.48-$WN}] 0.96 -0.48
    S pdiff 0.15 [expr {-3.07-$WP}] 0.96 -3.07
    S poly 0.49 [expr {-3.07-$WP-0.18}] 0.62 -0.30
    S ndc 0.22 -0.71 0.38 -0.55
    S ndc 0.22 -1.05 0.38 -0.89
    S ndc 0.73 -0.71 0.89 -0.55
    S ndc 0.73 -1.05 0.89 -0.89
    S m1 0.17 -1.10 0.43 0
    S m1 0.70 -1.10 0.92 -0.50
    S via1 0.71 -0.90 0.91 -0.70
    S pdc 0.22 -3.45 0.38 -3.29
    S pdc 0.73 -3.45 0.89 -3.29
    S m1 0.66 -3.52 0.96 -3.22
    S via1 0.71 -3.47 0.91 -3.27
    S m2 0.71 -3.52 0.91 -0.65
    # INV_R N 0.30 and footer 0.15, left of the axis: RDLB | RDL | VSS | RDLB | NF
    R ndiff 1.32 -0.78 2.13 -0.48
    R ndiff 2.13 -0.63 2.40 -0.48
    R ndiff 2.40 -0.78 2.70 -0.48
    R poly 1.66 -1.64 1.79 -0.30
    R poly 2.20 -1.21 2.33 -0.30
    R ndc 1.39 -0.71 1.55 -0.55
    R ndc 1.90 -0.71 2.06 -0.55
    R ndc 2.47 -0.71 2.63 -0.55
    R m1 1.85 -0.71 2.11 0
    R m1 1.19 -0.76 1.60 -0.50
    R m1 1.19 -1.16 1.41 -0.50
    R via1 1.20 -1.10 1.40 -0.90
    R poly 2.115 -1.21 2.415 -0.91
    R pc 2.185 -1.14 2.345 -0.98
    R m1 1.19 -1.16 2.395 -0.96
    R m1 2.445 -0.775 2.655 -0.33
    # INV_R gate to the RDL track (Metal3, both side edges; tied: EN's track, off both edges)
    R poly 1.575 -1.64 1.875 -1.34
    R pc 1.645 -1.57 1.805 -1.41
    R m1 1.575 -1.64 1.875 -1.34
    R via1 1.625 -1.59 1.825 -1.39
    R m2 1.625 -1.97 1.825 -1.13
    R via2 1.625 -1.59 1.825 -1.39
    if {$tied} {
        R m3 1.56 -1.59 3.93 -1.39
        # tied: RDL comes in from the left edge on the column's track and runs down that edge on Metal3 to the OR2
        # below the ccpc, clear of EN's track and of INV_R P's gate strap
        R m3 0 -1.59 0.75 -1.39
        R m3 0.05 -7.12 0.25 -1.39
    } else {
        R m3 0 -1.59 $W -1.39
    }
    # cross-coupled NMOS pair 0.15, mirrored: RBL | RBLB | NF | RBL | RBLB
    R ndiff 1.83 -1.98 3.27 -1.83
    R ndiff 1.83 -2.13 2.13 -1.83
    R ndiff 2.40 -2.13 2.70 -1.83
    R ndiff 2.97 -2.13 3.27 -1.83
    R ndc 1.90 -2.06 2.06 -1.90
    R ndc 2.47 -2.06 2.63 -1.90
    R ndc 3.04 -2.06 3.20 -1.90
    R m1 1.90 -2.13 2.245 -1.83
    R via1 2.04 -2.08 2.24 -1.88
    R m1 2.445 -2.13 2.655 -1.41
    # NF on Metal1 from the pair's sources to the footer, stepped right of the footer's gate contact: no Metal2
    # between RBL and RBLB in the ccpc
    R m1 2.575 -1.61 2.775 -0.575
    R m1 2.445 -1.61 2.775 -1.41
    R m1 2.445 -0.775 2.775 -0.575
    R m1 2.855 -2.13 3.20 -1.83
    R via1 2.86 -2.08 3.06 -1.88
    # gate columns shared by the NMOS pair and TP1/TP2: RBLB left (M7, TP1), RBL right (M8, TP2)
    R poly 2.20 -2.95 2.33 -1.53
    R poly 2.17 -3.40 2.33 -2.95
    R poly 2.77 -2.55 2.90 -1.53
    R poly 2.77 -3.40 2.93 -2.55
    # gate hooks: RBL to M8/TP2 and the DOUTB inverter; RBLB to M7/TP1 and the DOUT inverter
    R poly 2.685 -2.57 2.985 -2.27
    R pc 2.755 -2.50 2.915 -2.34
    R poly 0.405 -2.57 0.705 -2.27
    R pc 0.475 -2.50 0.635 -2.34
    R m1 0.425 -2.53 2.965 -2.31
    R via1 2.04 -2.52 2.24 -2.32
    R poly 2.115 -2.97 2.415 -2.67
    R pc 2.185 -2.90 2.345 -2.74
    R poly 4.395 -2.97 4.695 -2.67
    R pc 4.465 -2.90 4.625 -2.74
    R m1 2.135 -2.93 4.675 -2.71
    R via1 2.86 -2.92 3.06 -2.72
    # TP1/TP2 0.15/0.16, mirrored, sources on VV at the axis: RBL | RBLB | VV | RBL | RBLB
    R pdiff 1.80 -3.22 3.30 -3.07
    R pdiff 1.80 -3.37 2.10 -3.07
    R pdiff 2.40 -3.37 2.70 -3.07
    R pdiff 3.00 -3.37 3.30 -3.07
    R pdc 1.87 -3.30 2.03 -3.14
    R pdc 2.47 -3.30 2.63 -3.14
    R pdc 3.07 -3.30 3.23 -3.14
    S via1 1.85 -3.34 2.05 -3.14
    S m1 1.805 -3.52 2.095 -3.115
    S m2 1.845 -3.39 2.24 -3.07
    R via1 2.45 -3.34 2.65 -3.14
    R m1 2.40 -3.52 2.70 -3.115
    R m2 2.45 -5.28 2.65 -3.07
    # read bitlines end at TP1/TP2; write bitlines pass to the bottom edge (tied: no write bitlines)
    S m2 2.04 -3.37 2.24 0
    if {!$tied} { S m2 0.20 -7.12 0.40 -0.05 }
    # VDD: both output PMOS, INV_R P and the TVV fingers
    S m1 0.17 -3.50 0.43 -3.24
    R m1 0.17 -4.70 0.43 -3.50
    R m1 4.67 -6.73 4.93 -3.50
    R m1 0.17 -3.92 4.93 -3.70
    # TVV 3.0 um as four fingers of 0.75: VV | VDD | VV | VDD | VV, gates joined by a comb below
    R pdiff 1.68 -4.92 4.02 -4.17
    foreach x {1.83 2.85 3.87} {
        R pdc [expr {$x-0.08}] -4.40 [expr {$x+0.08}] -4.24
        R pdc [expr {$x-0.08}] -4.76 [expr {$x+0.08}] -4.60
        R m1 [expr {$x-0.13}] -5.24 [expr {$x+0.13}] -4.19
    }
    foreach x {2.34 3.36} {
        R pdc [expr {$x-0.08}] -4.40 [expr {$x+0.08}] -4.24
        R pdc [expr {$x-0.08}] -4.76 [expr {$x+0.08}] -4.60
        R m1 [expr {$x-0.13}] -4.81 [expr {$x+0.13}] -3.70
    }
    R m1 1.70 -5.24 4.00 -5.02
    R via1 2.45 -5.23 2.65 -5.03
    foreach x {2.02 2.53 3.04 3.55} { R poly $x -5.25 [expr {$x+0.13}] -3.87 }
    R poly 1.15 -5.37 3.68 -5.24
    R poly 1.15 -5.50 1.45 -5.20
    R pc 1.22 -5.43 1.38 -5.27
    R m1 1.15 -5.51 1.45 -5.19
    R via1 1.20 -5.45 1.40 -5.25
    R m2 1.20 -5.50 1.40 -0.85
    # INV_R P 0.6, under the DOUTB PMOS: VDD | RDL | RDLB
    R pdiff 0.15 -4.87 0.96 -4.27
    R poly 0.49 -5.39 0.62 -4.09
    R pdc 0.22 -4.65 0.38 -4.49
    R pdc 0.73 -4.65 0.89 -4.49
    R m1 0.68 -4.70 1.41 -4.44
    R m1 1.19 -4.73 1.41 -4.41
    R via1 1.20 -4.67 1.40 -4.47
    R poly 0.405 -5.39 0.705 -5.09
    R pc 0.475 -5.32 0.635 -5.16
    R m1 0.425 -5.35 0.96 -5.13
    R via1 0.71 -5.34 0.91 -5.14
    R m2 0.71 -5.60 0.91 -4.88
    R via2 0.71 -5.34 0.91 -5.14
    R m3 0.66 -5.34 3.93 -5.14
    R via2 3.68 -5.34 3.88 -5.14
    # (tied: on down to the bottom edge, where EN comes up from the OR2)
    R m2 3.68 [expr {$tied ? -7.12 : -6.48}] 3.88 -1.34
    R via2 3.68 -1.59 3.88 -1.39
    # keeper PMOS 0.15/2.0 under TVV: VDD | RDL | VV
    R pdiff 1.28 -5.88 4.02 -5.73
    R pdiff 1.28 -6.03 1.58 -5.73
    R pdiff 3.72 -6.03 4.02 -5.73
    R poly 1.65 -6.06 3.65 -5.55
    R pdc 1.35 -5.96 1.51 -5.80
    R pdc 3.79 -5.96 3.95 -5.80
    R m1 1.30 -6.73 1.56 -5.75
    R m1 3.74 -6.01 4.00 -5.24
    R poly 3.33 -6.48 3.63 -6.06
    R pc 3.40 -6.41 3.56 -6.25
    R m1 3.35 -6.44 3.93 -6.22
    R via1 3.68 -6.43 3.88 -6.23
    # VDD strap on Metal4 on the axis from the bottom rail up to the array's; VSS by Metal1 to row 0's rail (below)
    R via1 2.45 -6.83 2.65 -6.63
    R m2 2.45 -7.09 2.65 -6.37
    R via2 2.45 -6.83 2.65 -6.63
    R m3 2.36 -6.92 2.74 -6.54
    R via3 2.45 -6.83 2.65 -6.63
    R m4 2.45 [expr {$tied ? -7.12 : -6.92}] 2.65 [expr {-$CY}]
    if {$tied} {
        # tied: the VSS strap at x 3.80 on down from row 0 to the band below the ccpc, the VDD strap to its bottom edge
        R m4 3.70 -7.12 3.90 [expr {-$CY}]
    } else {
        # DOUT to the bottom edge
        R m2 4.19 -7.12 4.39 -3.52
    }
    L VV m1 2.85 -5.13
    L NF m1 2.675 -1.10
    L RDLB m2 1.30 -2.12
    if {$tied} { L EN m3 2.60 -1.49 }
    L RDL m3 0.30 -1.49
    L RBL m2 2.14 -1.00
    L RBLB m2 2.96 -1.00
    L DOUT m2 4.29 [expr {$tied ? -2.12 : -6.12}]
    L DOUTB m2 0.81 -2.12
    L VDD m1 0.30 -6.73
    L VSS m1 0.30 0
    # the band, in the column's own coordinates: RBL down its edge track, then in to its ccpc track on Metal2; WBL
    # over RBL on Metal3 (the one crossing) and down into its ccpc track below RBL's turn
    set OY 0
    if {$tied} { R m2 0.35 -1.02 0.55 0 } else { S m2 0.35 -1.02 0.55 0 }
    S m2 0.35 -1.02 2.24 -0.82
    S m2 2.04 $CY 2.24 -0.82
    if {$tied} {
        # tied: no write bitlines; RBL and RBLB go on down the edge tracks that they leave free, 0.23 um inside the
        # edges (clear of the neighbouring data column's write bitline route, which stays 0.20 um inside its own edge),
        # past the ccpc to the band below it
        S m2 0.29 [expr {$CY-7.12}] 0.49 -0.82
    } else {
        # WBL crosses RBL on Metal3, every shape 0.20 um inside the side edge: abutted columns keep 0.40 um between
        # one's WBLB and the next one's WBL (a Metal2 track across the edge joined them). Metal2 has no room left of
        # RBL's edge track (0.56 um clear) and the ccpc's VSS rail cuts Metal1; Metal3 is free between the array's
        # power pads (bottom y -0.19) and RDL (top y -2.59).
        S m2 1.91 -0.41 2.11 0        ;# WBL's stub, 0.41 um above RBL's turn
        S via2 1.91 -0.36 2.11 -0.16
        S m3 1.91 -0.65 2.11 -0.11    ;# down, 0.42 um beside the VSS pad at x 1.30
        S m3 0.20 -0.65 2.11 -0.45    ;# across over RBL's edge track, 0.26 um under the pad
        S m3 0.20 -1.55 0.40 -0.45    ;# down the outer side
        S via2 0.20 -1.50 0.40 -1.30  ;# onto the ccpc's WBL track, whose top encloses the cut by 0.05 um
    }
    # the ccpc's VSS rail up the axis to row 0's
    R m1 2.45 $CY 2.65 0
}
