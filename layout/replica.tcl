# replica: the replica column of solidread-linebuffer drawn in Magic: 16 fixed-data cells, the ccpc below row 0 and,
# below the ccpc, a band with the OR2 that enables the ccpc, the reset devices, the DET stage and the designed lag.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/replica.tcl
# Writes build/layout/{fixcell,repccpc,repband,replica}.mag and replica.gds, after layout/column.tcl (make layout).
# The cell and the ccpc are the column's (layout/cells.tcl with tied = 1): rows mirrored in pairs on the same
# 5.10 x 3.05 um pitch, the read wordlines at the same y, so the replica abuts the last data column at its left edge
# (x = 0); the write wordlines (tied to VDD in the cell) and the ccpc's enable EN stay off that edge, and RDL comes
# in only on its own track, to the OR2 (design review R26). Device sizes are cells/replica.spice's.
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
# start from nothing of its own (the column's cells stay): load would otherwise read a previous run's cells
foreach c {fixcell repccpc repband replica} { file delete -force $c.mag $c.ext }
file delete -force replica.gds
source [file join $root layout cells.tcl]
drc off

# The designed lag XMlag: an NMOS whose drain junction loads the rising line RBLB, gate and source at VSS. Its width
# in um, from 0.30 (one contact's landing) to about 6; 0 draws none. cells/replica.spice's XMlag must have the same
# width (LVS compares them; with 0, no XMlag). Drawn as fingers of at most 2.5 um with horizontal gates, rows D | S | D
# from the top: with one or two fingers each has a drain row of its own, so the drain junction is that of a single
# finger of the whole width, as the schematic's (ng = 1).
set WLAG 0.6

draw_bitcell fixcell 1
draw_ccpc repccpc 1

# ---------------------------------------------------------------- the band below the ccpc (y = 0: the ccpc's bottom)
# Three rows. A: P over N under the ccpc's VDD rail and n-well: the reset PMOS on RBL with the RSTRB inverter, the
# NOR2 and the inverter that make EN = OR(RDL, RSTR); the VSS rail. B, mirrored about that rail: the DET stage (a
# Schmitt stage on RBLB, then an inverter) and the reset NMOS on RBLB; a VDD rail. C: the lag. RDL comes down the left
# edge on Metal3, RBL and RBLB on Metal2 from the ccpc's edge tracks (RBLB then on Metal3 down the right edge), EN up
# to the ccpc on Metal2 at x 3.78; RSTR and DET leave at the bottom edge on Metal2. VSS on Metal4 at x 3.80 and VDD on
# Metal4 on the axis, both from the array above.
load repband
set BY [expr {$CY-7.12}]

# ---- row A, reset: P RBL | RSTRB (XMrsp 0.50) | VDD | RSTR (XMri1 0.30/0.20) | RSTRB; N under RSTR: VSS | RSTRB (XMri2)
# (a 0.15 um device's 0.30 um contact landings stay 0.07 um from its gate's poly, as in the cell)
R pdiff 0.15 -0.85 0.96 -0.35
R pdiff 0.66 -0.85 1.57 -0.55
R pdc 0.22 -0.68 0.38 -0.52
R pdc 0.73 -0.68 0.89 -0.52
R pdc 1.34 -0.78 1.50 -0.62
R poly 0.49 -1.29 0.62 -0.17
R poly 0.405 -1.29 0.705 -0.99
R pc 0.475 -1.22 0.635 -1.06
R poly 1.03 -1.16 1.23 -0.37
R ndiff 0.66 -1.65 1.57 -1.50
R ndiff 0.66 -1.80 0.96 -1.50
R ndiff 1.27 -1.80 1.57 -1.50
R ndc 0.73 -1.73 0.89 -1.57
R ndc 1.34 -1.73 1.50 -1.57
R poly 1.065 -2.33 1.195 -1.00
R poly 1.065 -2.33 1.58 -2.03
R pc 1.35 -2.26 1.51 -2.10
# RBL from the ccpc's edge track onto the PMOS drain
R m2 0.20 -0.75 0.49 0
R m1 0.19 -0.76 0.41 -0.35
R via1 0.20 -0.70 0.40 -0.50
# VDD up to the ccpc's rail, VSS down to the band's
R m1 0.73 -0.73 0.89 0.39
R m1 0.73 -2.51 0.89 -1.52
# RSTRB: both drains and the PMOS gate
R m1 1.34 -1.78 1.50 -0.57
R m1 0.42 -1.24 1.50 -1.04
# RSTR: the inverter's gate, under RSTR's Metal2
R m1 1.28 -2.33 1.58 -2.03
R via1 1.33 -2.28 1.53 -2.08

# ---- row A, NOR2: P VDD | RDL (XMo1) | ON1 | RSTR (XMo2) | OE; N VSS | RDL (XMo3) | OE | RSTR (XMo4) | VSS
R pdiff 2.05 -0.85 3.595 -0.25
R ndiff 2.05 -1.65 3.595 -1.50
R ndiff 2.05 -1.80 2.35 -1.50
R ndiff 2.725 -1.80 3.025 -1.50
R ndiff 3.295 -1.80 3.595 -1.50
R pdc 2.12 -0.63 2.28 -0.47
R pdc 3.365 -0.63 3.525 -0.47
R ndc 2.12 -1.73 2.28 -1.57
R ndc 2.795 -1.73 2.955 -1.57
R ndc 3.365 -1.73 3.525 -1.57
# RDL's gate, contacted between the rows
R poly 2.42 -1.83 2.55 -0.07
R poly 2.335 -1.29 2.635 -0.99
R pc 2.405 -1.22 2.565 -1.06
# RSTR's gate, contacted below the N row under the output's drain
R poly 3.095 -2.30 3.225 -0.07
R poly 2.725 -2.30 3.225 -2.00
R pc 2.795 -2.23 2.955 -2.07
R m1 2.12 -0.68 2.28 0.39
R m1 2.12 -2.51 2.28 -1.52
R m1 3.365 -2.51 3.525 -1.52
# RDL: the NOR2's gate to the via stack onto RDL's Metal3
R m1 1.71 -1.24 2.615 -1.04
R m1 1.71 -1.29 1.93 -0.99
R via1 1.72 -1.24 1.92 -1.04
R m2 1.63 -1.33 2.01 -0.95
R via2 1.72 -1.24 1.92 -1.04
# OE: PMOS drain, NMOS drain and the inverter's gate
R m1 3.365 -1.24 3.525 -0.42
R m1 2.795 -1.78 2.955 -1.04
R m1 2.795 -1.24 4.34 -1.04

# ---- row A, inverter OE -> EN (XMo5 0.60, XMo6 0.30): VDD/VSS | OE | EN
R pdiff 3.805 -0.85 4.615 -0.25
R ndiff 3.805 -1.80 4.615 -1.50
R pdc 3.875 -0.63 4.035 -0.47
R pdc 4.385 -0.63 4.545 -0.47
R ndc 3.875 -1.73 4.035 -1.57
R ndc 4.385 -1.73 4.545 -1.57
R poly 4.145 -1.98 4.275 -0.07
R poly 4.06 -1.29 4.36 -0.99
R pc 4.13 -1.22 4.29 -1.06
R m1 3.875 -0.68 4.035 0.39
R m1 3.875 -2.51 4.035 -1.52
# EN: both drains on Metal2, up to the ccpc's EN line at x 3.78
R m1 4.355 -0.76 4.575 -0.35
R m1 4.355 -1.86 4.575 -1.45
R via1 4.365 -0.65 4.565 -0.45
R via1 4.365 -1.75 4.565 -1.55
R m2 4.365 -1.80 4.565 -0.35
R m2 3.68 -0.55 4.565 -0.35
R m2 3.68 -0.55 3.88 0
R nwell -0.20 -1.16 [expr {$W+0.20}] 0

# ---- row A, RDL down the left edge on Metal3 and across to the NOR2's gate; RSTR's gate below the N row
R m3 0.05 -1.26 0.25 0
R m3 0.05 -1.26 1.97 -1.02
R m1 2.725 -2.30 3.025 -2.00
R via1 2.775 -2.25 2.975 -2.05

# ---- VSS rail between rows A and B, with the substrate tie; VSS from the Metal4 strap at x 3.80
R psd 0.30 -2.77 4.40 -2.47
foreach x {0.45 0.95 1.45 1.95 2.45 2.95 3.45 3.95} { R psc [expr {$x-0.08}] -2.70 [expr {$x+0.08}] -2.54 }
R m1 0.10 -2.73 4.60 -2.51
R via1 3.70 -2.72 3.90 -2.52
R m2 3.61 -2.81 3.99 -2.43
R via2 3.70 -2.72 3.90 -2.52
R m3 3.61 -2.81 3.99 -2.43
R via3 3.70 -2.72 3.90 -2.52
R m4 3.70 -2.81 3.90 0
# RSTR: the NOR2's gate and the inverter's, to the left edge and down it to the bottom
R m2 0.20 -2.33 3.025 -2.03

# ---- row B, the DET stage: a compact group that can be redrawn on its own (its nets: RBLB in on Metal3 on track 1,
# DET out on Metal2 at x 0.78, VDD and VSS on the rails). N row at the top (under the VSS rail), P row below.
# Main chain P: DET | DETB (XMd3) | VDD | RBLB (XMs1) | SP | RBLB (XMs2) | DETB
#            N: DET | DETB (XMd4) | VSS | RBLB (XMs5) | SN | RBLB (XMs4) | DETB
# Feedback pair beside it, on one DETB gate: P SP | XMs3 | VSS, N SN | XMs6 | VDD
# Two contact tracks between the rows: track 1 (y -3.82) RBLB's gates, track 2 (y -4.26) DETB's.
R ndiff 0.625 -3.40 1.58 -3.10
R ndiff 1.58 -3.25 1.85 -3.10
R ndiff 1.85 -3.40 2.66 -3.10
R pdiff 0.625 -5.12 2.66 -4.52
foreach x {0.695 1.35 1.92 2.43} {
    R ndc $x -3.33 [expr {$x+0.16}] -3.17
    R pdc $x -4.90 [expr {$x+0.16}] -4.74
}
R poly 1.11 -5.30 1.24 -2.92
R poly 1.025 -4.41 1.325 -4.11
R pc 1.095 -4.34 1.255 -4.18
R poly 1.65 -5.30 1.78 -2.92
R poly 2.19 -5.30 2.32 -2.92
R poly 1.65 -3.97 2.32 -3.67
R pc 1.92 -3.90 2.08 -3.74
# feedback pair: XMs6 0.80 (N), XMs3 0.15 (P) with contact landings clear of its gate
R ndiff 2.87 -3.90 3.74 -3.10
R pdiff 2.87 -4.67 3.74 -4.52
R pdiff 2.87 -5.12 3.17 -4.52
R pdiff 3.44 -5.12 3.74 -4.52
R ndc 2.94 -3.33 3.10 -3.17
R ndc 3.51 -3.33 3.67 -3.17
R pdc 2.94 -5.05 3.10 -4.89
R pdc 3.51 -5.05 3.67 -4.89
R poly 3.24 -4.85 3.37 -2.92
R poly 3.02 -4.41 3.37 -4.11
R pc 3.09 -4.34 3.25 -4.18
R nwell 0.315 -5.99 4.05 -4.21
# DET: both drains, on to the bottom edge on Metal2
R m1 0.695 -4.95 0.855 -3.12
R m1 0.665 -4.97 0.885 -4.67
R via1 0.675 -4.92 0.875 -4.72
# DETB: both drains of the stack, XMd3/XMd4's gate and the feedback pair's gate on track 2
R m1 2.43 -4.95 2.59 -3.12
R m1 1.045 -4.39 3.30 -4.13
# VDD down and VSS up from the middle contact
R m1 1.35 -5.49 1.51 -4.69
R m1 1.35 -3.38 1.51 -2.73
# SP below the P row to the feedback PMOS; SN over the stack on Metal2 to the feedback NMOS
R m1 1.92 -5.29 2.08 -4.69
R m1 1.92 -5.29 3.10 -5.13
R m1 2.94 -5.29 3.10 -4.84
R m1 1.89 -3.45 2.11 -2.95
R m1 2.91 -3.45 3.13 -2.95
R via1 1.90 -3.35 2.10 -3.15
R via1 2.92 -3.35 3.12 -3.15
R m2 1.90 -3.40 3.12 -3.10
# RBLB: track 1's contact, up to Metal3 and across to the right edge
R m1 1.82 -3.95 2.18 -3.69
R via1 1.90 -3.92 2.10 -3.72
R m2 1.81 -4.01 2.19 -3.63
R via2 1.90 -3.92 2.10 -3.72
R m3 1.81 -3.94 5.00 -3.70
# the feedback NMOS's VDD to the rail on Metal2; the feedback PMOS's VSS to the reset NMOS's source, and up
R m1 3.48 -3.45 3.70 -2.95
R via1 3.49 -3.35 3.69 -3.15
R m2 3.49 -5.75 3.69 -3.10
R via1 3.49 -5.70 3.69 -5.50
R m1 3.51 -5.10 4.18 -4.84
R m1 4.02 -5.10 4.18 -2.73

# ---- row B, reset NMOS on RBLB (XMrst 0.70): VSS | RSTR | RBLB
R ndiff 3.95 -3.80 4.76 -3.10
R ndc 4.02 -3.33 4.18 -3.17
R ndc 4.53 -3.33 4.69 -3.17
R poly 4.29 -4.42 4.42 -2.92
R poly 4.29 -4.42 4.66 -4.12
R pc 4.43 -4.35 4.59 -4.19
R m1 4.50 -3.45 4.72 -2.95
R via1 4.51 -3.35 4.71 -3.15
R m2 4.42 -3.44 4.80 -3.06
R via2 4.51 -3.35 4.71 -3.15
R m3 4.42 -3.94 5.00 -3.06
# RSTR: from the left edge on Metal3 to the gate
R m1 4.36 -4.42 4.66 -4.12
R via1 4.41 -4.37 4.61 -4.17
R m2 4.10 -4.42 4.66 -4.12
R via2 4.15 -4.37 4.35 -4.17
R m3 0.15 -4.39 4.40 -4.15
R via2 0.20 -4.37 0.40 -4.17

# ---- VDD rail under row B, with the n-well tie; VDD from the Metal4 strap on the axis
R nsd 0.60 -5.75 3.70 -5.45
foreach x {0.75 1.25 1.75 2.25 2.75 3.25} { R nsc [expr {$x-0.08}] -5.68 [expr {$x+0.08}] -5.52 }
R m1 0.30 -5.71 3.90 -5.49
R via1 2.45 -5.70 2.65 -5.50
R m2 2.36 -5.79 2.74 -5.41
R via2 2.45 -5.70 2.65 -5.50
R m3 2.36 -5.79 2.74 -5.41
R via3 2.45 -5.70 2.65 -5.50
R m4 2.45 -5.79 2.65 0

# ---- row C, the lag (WLAG at the top): NF fingers of width WF with horizontal gates, rows D | S | D ... from y -6.30,
# joined at the left by a poly spine tied to the source (VSS); drains to RBLB on Metal2 at the right
if {$WLAG > 0} {
    set NF [expr {int(ceil($WLAG/2.5 - 1e-9))}]
    set WF [expr {round($WLAG/$NF/0.005)*0.005}]
    set XL 2.25
    set XR [expr {$XL+$WF}]
    set NC [expr {int(($WF-0.30)/0.34 + 1e-9) + 1}]
    set X0 [expr {round(($XL+0.07+($WF-0.30-($NC-1)*0.34)/2)/0.005)*0.005}]
    set y -6.30
    set rows {}
    for {set r 0} {$r <= $NF} {incr r} {
        set h [expr {$r == 0 || $r == $NF ? 0.34 : 0.38}]
        set yc [expr {$r == 0 ? $y-0.15 : ($r == $NF ? $y-$h+0.15 : $y-$h/2)}]
        lappend rows [list [expr {$r % 2 ? "S" : "D"}] $yc]
        if {$r < $NF} { R poly [expr {$XL-0.48}] [expr {$y-$h-0.13}] [expr {$XR+0.18}] [expr {$y-$h}] }
        set y [expr {$y-$h-0.13}]
    }
    set YB [expr {$y+0.13}]
    R ndiff $XL $YB $XR -6.30
    foreach row $rows {
        lassign $row t yc
        for {set i 0} {$i < $NC} {incr i} {
            set x [expr {$X0+$i*0.34}]
            R ndc $x [expr {$yc-0.08}] [expr {$x+0.16}] [expr {$yc+0.08}]
        }
        if {$t eq "D"} {
            R m1 $XL [expr {$yc-0.11}] 4.97 [expr {$yc+0.11}]
            R via1 4.72 [expr {$yc-0.10}] 4.92 [expr {$yc+0.10}]
            set ybot $yc
        } else {
            R m1 [expr {$XL-0.46}] [expr {$yc-0.11}] [expr {max($XR, 4.05)}] [expr {$yc+0.11}]
            R pc [expr {$XL-0.41}] [expr {$yc-0.08}] [expr {$XL-0.25}] [expr {$yc+0.08}]
            set ys $yc
        }
    }
    # the spine, over every gate and each source row's contact; the source rows joined over it
    set ysl [lindex $rows end 1]
    if {[lindex $rows end 0] eq "D"} { set ysl [lindex $rows end-1 1] }
    R poly [expr {$XL-0.48}] [expr {min($ysl-0.15, $YB+0.34)}] [expr {$XL-0.18}] [expr {-6.30-0.34}]
    R m1 [expr {$XL-0.46}] [expr {$ysl-0.11}] [expr {$XL-0.20}] [expr {[lindex $rows 1 1]+0.11}]
    # drains: Metal2 down the right end, up to RBLB's Metal3, which comes on down the right edge from the DET stage
    set yd [lindex $rows 0 1]
    R m2 4.72 [expr {min($ybot-0.15, $yd-0.57)}] 4.92 [expr {$yd+0.15}]
    R via2 4.72 [expr {$yd-0.10}] 4.92 [expr {$yd+0.10}]
    R m3 4.80 [expr {$yd-0.15}] 5.00 -3.94
    R m3 4.70 [expr {$yd-0.15}] 5.00 [expr {$yd+0.15}]
    # VSS: the first source row to the Metal4 strap at x 3.80
    set ys [lindex $rows 1 1]
    R via1 3.70 [expr {$ys-0.10}] 3.90 [expr {$ys+0.10}]
    R m2 3.61 [expr {$ys-0.19}] 3.99 [expr {$ys+0.19}]
    R via2 3.70 [expr {$ys-0.10}] 3.90 [expr {$ys+0.10}]
    R m3 3.61 [expr {$ys-0.19}] 3.99 [expr {$ys+0.19}]
    R via3 3.70 [expr {$ys-0.10}] 3.90 [expr {$ys+0.10}]
    R m4 3.70 [expr {$ys-0.19}] 3.90 0
} else {
    set YB -6.30
}

# RBLB: from the ccpc's right edge track onto Metal3, down the right edge to the DET stage and the reset NMOS
R m2 4.61 -0.10 4.81 0
R via2 4.61 -0.05 4.81 0.15
R m3 4.61 -0.10 5.00 0.20
R m3 4.80 -3.94 5.00 0.20
# the band's bottom edge, 0.23 um below the lag, on a 0.05 um grid: RSTR and DET leave on Metal2
set YE [expr {round(($YB-0.23)/0.05)*0.05}]
R m2 0.20 $YE 0.40 -2.03
R m2 0.675 $YE 0.875 -4.67

# ---------------------------------------------------------------- replica: ccpc below row 0, rows mirrored in pairs
load replica
place_array fixcell repccpc xr
getcell repband child 0 0 parent 0 ${BY}um
identify xband
# ports on metal in the top cell, in the schematic's order: the read wordlines at the left edge, where the last data
# column's join them; RDL at the left edge on its track; RSTR and DET at the bottom edge; VDD and VSS on the ccpc's rails
set n 1
for {set r 0} {$r < 16} {incr r} {
    set y [expr {$r % 2 == 0 ? $r*$H + 0.50 : ($r+1)*$H - 0.50}]
    T RWL$r m3 0 [expr {$y-0.10}] 0.20 [expr {$y+0.10}] 1; port $n index; incr n
}
set OY $CY
T RDL m3 0 -1.59 0.20 -1.39 1; port $n index; incr n
set OY $BY
T RSTR m2 0.20 $YE 0.40 [expr {$YE+0.20}] 1; port $n index; incr n
T DET m2 0.675 $YE 0.875 [expr {$YE+0.20}] 1; port $n index; incr n
set OY $CY
T VDD m1 0 -6.84 0.20 -6.62 1; port $n index; incr n
T VSS m1 0 -0.11 0.20 0.11 1; port $n index; incr n
# probed by the benches, not ports
T RBL m2 2.04 -1.10 2.24 -0.90
T RBLB m2 2.86 -1.10 3.06 -0.90
T EN m3 2.50 -1.59 2.70 -1.39
set OY $BY
T RSTRB m1 1.34 -1.45 1.50 -1.35
T DETB m1 2.43 -3.70 2.59 -3.60
T SP m1 2.30 -5.29 2.50 -5.13
T SN m2 2.30 -3.40 2.50 -3.10
set OY 0
catch {cellname delete (UNNAMED)}
writeall force
gds write replica.gds
quit -noprompt
