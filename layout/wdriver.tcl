# wdriver: the write driver of one solidread-linebuffer column (cells/wdriver.spice), drawn in Magic.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/wdriver.tcl
# Writes build/layout/wdriver.mag and wdriver.gds. One cell at the column pitch (5.10 um), placed below the column's
# ccpc and abutted sixteen in a row: its top edge (y = 0) meets the ccpc's bottom edge, where WBL comes down on Metal2
# at x 0.20..0.40 and WBLB at x 4.70..4.90 and the ccpc's n-well and VDD rail end. WRITE (Metal1), VDD and VSS
# (Metal1) run edge to edge; D leaves at the bottom edge on Metal2.
# Rectangles in um on the 5 nm grid; the cell is mirrored about its axis x = 2.55 wherever the circuit is: the two
# tri-state inverters (WBL left, WBLB right), their enable PMOS, their data devices and the contacts on their lines.
# Three bands, top to bottom, each with vertical gates:
#   band 1 (n-well, y -2.60..-0.30)  the two PMOS stacks, each 2 fingers of data PMOS (2 x 1.3 um, L 0.13) and 2 of
#                                    enable PMOS (2 x 2.3 um, L 0.20): VDD | DB | pa | WRB | WBL | WRB | pa | DB | VDD,
#                                    the VDD region on the axis shared by both stacks
#   band 2 (n-well, y -4.16..-3.56)  the local inverters' PMOS: D -> DB (0.6 um, L 0.30) and WRITE -> WRB (0.4 um)
#   band 3 (y -6.55..-5.15)          the NMOS stacks, WBL | WRITE 1.0 | na | DB 1.4 | VSS mirrored at the edges,
#                                    and the local inverters' NMOS (DB 0.3 um, WRB 1.2 um) between them
# Between band 2 and band 3, two Metal1 rows: D to the data inverter's gate, then the WRITE rail.
# Metal2 carries only vertical nets: WBL and WBLB at the edges, DB and D mirrored about the axis, WRB on it; the
# column's DOUT (Metal2 x 4.19..4.39 at the ccpc's bottom edge) passes over the row on Metal3 or above, which this
# cell leaves free, and no Metal2 of this cell comes within 0.3 um of its top edge there.
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach f [glob -nocomplain wdriver.mag wdriver.gds wdriver.ext] { file delete $f }
source [file join $root layout cells.tcl]
drc off
load wdriver
set OY 0

# a column of contacts (type t, 0.16 um) at x x1..x1+0.16 from y ya up to y yb, 0.34 um pitch
proc C {t x1 ya yb} {
    for {set y $ya} {$y + 0.16 <= $yb + 1e-6} {set y [expr {$y + 0.34}]} {
        R $t $x1 $y [expr {$x1 + 0.16}] [expr {$y + 0.16}]
    }
}

# ---------------------------------------------------------------- wells and ties
# n-well from the top edge (the ccpc's n-well meets it) down past band 2, over the side edges as the ccpc's does
R nwell -0.20 -4.60 [expr {$W+0.20}] 0.05
# n-well ties in the side corners above the stacks' outer VDD regions, on their VDD straps
S nsd 0.15 -1.02 0.49 -0.64
S nsc 0.24 -0.91 0.40 -0.75

# ---------------------------------------------------------------- band 1: the PMOS stacks (mirrored)
# one diffusion: the 1.3 um part (data PMOS and their VDD regions) across, the 2.3 um parts (enable PMOS) above it
R pdiff 0.22 -2.60 [expr {$W-0.22}] -1.30
S pdiff 0.76 -2.60 2.16 -0.30
# data PMOS, 2 fingers of 1.3 um each side (DB left, D right), joined below the band by a poly link
S poly 0.56 -3.20 0.69 -1.12
S poly 2.23 -3.20 2.36 -1.12
S poly 0.56 -3.20 2.36 -3.07
# enable PMOS (WRB), 2 fingers of 2.3 um at L 0.20 each side, joined above the band by one bar across both stacks
S poly 1.07 -2.78 1.27 -0.10
S poly 1.65 -2.78 1.85 -0.10
R poly 1.07 -0.23 [expr {$W-1.07}] -0.10
# WRB's contact on the axis, in the notch above the shared VDD region
R poly 2.40 -0.77 2.70 -0.10
R pc 2.47 -0.70 2.63 -0.54
R m1 2.40 -0.80 2.70 -0.47
R via1 2.45 -0.72 2.65 -0.52
# source contacts: the outer VDD regions (strapped up to the n-well tie and down to the VDD rail) and the VDD region
# on the axis (down to the rail)
C pdc 0.29 -2.53 -1.37
C pdc [expr {$W-0.45}] -2.53 -1.37
S m1 0.22 -3.45 0.47 -0.70
C pdc 2.47 -2.53 -1.37
R m1 2.45 -3.45 2.65 -1.35
# the stacks' middle nodes, pa (left) and pb (right): the two regions of a side joined on Metal2, as in one stack
S pdc 0.80 -2.53 0.96 -2.37
S pdc 1.96 -2.53 2.12 -2.37
S m1 0.75 -2.63 1.01 -2.27
S m1 1.91 -2.63 2.17 -2.27
S via1 0.78 -2.55 0.98 -2.35
S via1 1.94 -2.55 2.14 -2.35
S m2 0.73 -2.55 2.19 -2.35
# the line contacts between each side's enable fingers, up to a Metal1 hook that meets WBL (WBLB) at the side edge
C pdc 1.38 -2.53 -0.37
C pdc [expr {$W-1.54}] -2.53 -0.37
S m1 1.36 -2.58 1.56 -0.12
S m1 0.15 -0.43 1.56 -0.12
S via1 0.20 -0.38 0.40 -0.18
# the data gates' contacts where the NMOS data gates leave the links: DB (left) and D (right) go on down on Metal2
S poly 0.94 -3.285 1.24 -2.985
S pc 1.01 -3.215 1.17 -3.055
S m1 0.90 -3.215 1.28 -2.975
S via1 0.99 -3.195 1.19 -2.995

# ---------------------------------------------------------------- VDD rail
R m1 0 -3.70 $W -3.40

# ---------------------------------------------------------------- band 2: the local inverters' PMOS
# VDD | D (0.6/0.30) | DB  and  WRB | WRITE (0.4/0.13) | VDD, on the gate columns of their NMOS in band 3
R pdiff 1.22 -4.16 2.20 -3.56
R pdiff 2.41 -4.16 3.22 -3.76
R poly 1.56 -4.34 1.86 -3.38
R poly 1.56 -5.63 1.69 -4.34
R poly 2.75 -6.53 2.88 -3.58
R pdc 1.29 -3.79 1.45 -3.63
R m1 1.27 -3.84 1.47 -3.45
R pdc 1.97 -4.06 2.13 -3.90
R m1 1.70 -4.10 2.18 -3.88
R via1 1.75 -4.09 1.95 -3.89
R pdc 2.48 -4.06 2.64 -3.90
R m1 2.36 -4.10 2.79 -3.88
R via1 2.45 -4.09 2.65 -3.89
R pdc 2.99 -4.06 3.15 -3.90
R m1 2.97 -4.11 3.17 -3.45
# DB from its contact on the link to the inverter's drains
R m2 0.99 -4.09 1.95 -3.89

# ---------------------------------------------------------------- row A: D to the data inverter's gate column
R poly 1.475 -4.59 1.775 -4.29
R pc 1.545 -4.52 1.705 -4.36
R m1 1.475 -4.55 4.16 -4.33
R via1 3.91 -4.54 4.11 -4.34

# ---------------------------------------------------------------- row B: the WRITE rail, edge to edge
R m1 0 -4.99 $W -4.73
# the enable NMOS gates (up from band 3) and the enable inverter's column, contacted under the rail
S poly 0.49 -5.01 0.79 -4.71
S pc 0.56 -4.94 0.72 -4.78
S poly 0.59 -6.33 0.72 -4.71
R poly 2.665 -5.01 2.965 -4.71
R pc 2.735 -4.94 2.895 -4.78
# the NMOS data gates: poly columns from the band 1 links straight down (DB left, D right)
S poly 1.02 -6.73 1.15 -3.07

# ---------------------------------------------------------------- band 3: the NMOS (drawn 0.14 um lower than typed)
set OY -0.14
# the stacks, mirrored at the edges: WBL | WRITE 1.0 | na | DB 1.4 | VSS (the left VSS region shared with the data
# inverter's NMOS, WRITE 0.3: VSS | D | DB)
S ndiff 0.25 -6.01 0.79 -5.01
S ndiff 0.79 -6.41 1.49 -5.01
R ndiff 1.49 -5.31 2.03 -5.01
# the enable inverter's NMOS 1.2/0.13: WRB | WRITE | VSS
R ndiff 2.41 -6.21 3.22 -5.01
C ndc 0.32 -5.94 -5.08
C ndc [expr {$W-0.48}] -5.94 -5.08
S m1 0.15 -5.99 0.50 -5.05
S via1 0.20 -5.70 0.40 -5.50
C ndc 1.26 -6.34 -5.08
C ndc [expr {$W-1.42}] -6.34 -5.08
S m1 1.24 -6.70 1.44 -5.06
R ndc 1.80 -5.24 1.96 -5.08
R m1 1.64 -5.27 2.06 -5.05
R via1 1.75 -5.26 1.95 -5.06
C ndc 2.48 -6.14 -5.08
R m1 2.43 -6.19 2.69 -5.06
R via1 2.45 -5.70 2.65 -5.50
C ndc 2.99 -6.14 -5.08
R m1 2.97 -6.70 3.17 -5.06
# substrate tie under the VSS rail at the bottom edge
# (kept 0.3 um clear of the data NMOS gates, pSD.j)
R psd 1.55 -6.96 3.55 -6.66
foreach x {1.75 2.25 2.75 3.25} { R psc [expr {$x-0.08}] -6.89 [expr {$x+0.08}] -6.73 }
R m1 0 -7.00 $W -6.62
set OY 0

# ---------------------------------------------------------------- Metal2 verticals
# WBL and WBLB from the top edge to the NMOS drains; DB (left) and D (right) from the links down (D on to the bottom
# edge); WRB on the axis from its contact to both inverter drains
S m2 0.20 -5.89 0.40 0
R m2 0.99 -4.09 1.19 -2.945
R m2 1.75 -5.45 1.95 -3.84
R m2 3.91 -7.24 4.11 -2.945
R m2 2.45 -5.89 2.65 -0.47

# ---------------------------------------------------------------- ports, in the schematic's order
T D m2 3.91 -7.24 4.11 -7.04 1; port 1 index
T WRITE m1 0 -4.99 0.20 -4.73 1; port 2 index
T WBL m2 0.20 -0.20 0.40 0 1; port 3 index
T WBLB m2 4.70 -0.20 4.90 0 1; port 4 index
T VDD m1 0 -3.70 0.20 -3.40 1; port 5 index
T VSS m1 0 -7.14 0.20 -6.76 1; port 6 index
# the internal nets, for probes
L WRB m2 2.55 -2.00
L DB m2 1.85 -4.70
L pa m2 1.45 -2.45
L pb m2 3.65 -2.45
catch {cellname delete (UNNAMED)}
writeall force wdriver
gds write wdriver.gds
quit -noprompt
