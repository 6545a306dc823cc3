# column: one data column of solidread-linebuffer drawn in Magic, 16 bitcell and the ccpc below row 0.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl
# Writes build/layout/{bitcell,ccpc,column}.mag and column.gds. The two leaf cells are drawn by layout/cells.tcl
# (shared with the replica column, layout/replica.tcl); this script places them and labels the ports.
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
# start from nothing: load would otherwise read a previous run's cells and paint over them
foreach f [glob -nocomplain *.mag *.gds *.ext] { file delete $f }
source [file join $root layout cells.tcl]
drc off
draw_bitcell bitcell 0
draw_ccpc ccpc 0

# ---------------------------------------------------------------- column: ccpc below row 0, rows mirrored in pairs
load column
place_array bitcell ccpc xc
# ports on metal in the top cell, in the schematic's order; wordlines also labelled at the right edge
set n 1
foreach {pre yc} {WWL 1.04 RWL 0.50} {
    for {set r 0} {$r < 16} {incr r} {
        set y [expr {$r % 2 == 0 ? $r*$H + $yc : ($r+1)*$H - $yc}]
        T $pre$r m3 0 [expr {$y-0.10}] 0.20 [expr {$y+0.10}] 1; port $n index; incr n
        T $pre$r m3 [expr {$W-0.20}] [expr {$y-0.10}] $W [expr {$y+0.10}]
    }
}
# on the ccpc, in its own coordinates
set OY $CY
T WBL m2 0.20 -7.12 0.40 -6.92 1; port $n index; incr n
T WBLB m2 4.70 -7.12 4.90 -6.92 1; port $n index; incr n
T RDL m3 0 -1.59 0.20 -1.39 1; port $n index; incr n
T RDL m3 [expr {$W-0.20}] -1.59 $W -1.39
T DOUT m2 4.19 -7.12 4.39 -6.92 1; port $n index; incr n
T VDD m1 0 -6.84 0.20 -6.62 1; port $n index; incr n
T VSS m1 0 -0.11 0.20 0.11 1; port $n index; incr n
# probed by the benches, not ports
T RBL m2 2.04 -1.10 2.24 -0.90
T RBLB m2 2.86 -1.10 3.06 -0.90
T DOUTB m2 0.71 -2.10 0.91 -1.90
set OY 0
catch {cellname delete (UNNAMED)}
writeall force
gds write column.gds
quit -noprompt
