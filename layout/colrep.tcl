# colrep: the last two data columns and the replica abutted at the 5.10 um pitch (column, column, replica), as the
# macro's array places them, for the LVS of the abutments (design review R26): across both edges the read wordlines,
# RDL and the rails join, and across the columns' edge the write wordlines too; the write wordlines and the replica's
# EN must not reach across the replica's edge, and each column's write bitlines and DOUT must stay its own (the
# write bitline jog once joined a column's WBLB to the next one's WBL, doc/design_notes.md).
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/colrep.tcl
# Reads build/layout/column.mag and replica.mag (layout/column.tcl and layout/replica.tcl first) and writes
# build/layout/colrep.mag; the ports are labelled on metal in the top cell in cells/colrep.spice's order.
set root [file normalize [file join [file dirname [info script]] ..]]
cd [file join $root build layout]
foreach f {colrep.mag colrep.ext colrep.gds} { file delete -force $f }
foreach c {column replica} {
    if {![file exists $c.mag]} { puts stderr "colrep: no build/layout/$c.mag"; exit 1 }
}
source [file join $root layout cells.tcl]
drc off
load colrep
getcell column child 0 0 parent 0 0
identify xcol0
getcell column child 0 0 parent ${W}um 0
identify xcol1
getcell replica child 0 0 parent [expr {2*$W}]um 0
identify xrep
# the replica's bottom edge, where RSTR and DET leave (it moves with the lag's width)
set ye [lindex [box values] 1]
set n 1
foreach {pre yc} {WWL 1.04 RWL 0.50} {
    for {set r 0} {$r < 16} {incr r} {
        set y [expr {$r % 2 == 0 ? $r*$H + $yc : ($r+1)*$H - $yc}]
        T $pre$r m3 0 [expr {$y-0.10}] 0.20 [expr {$y+0.10}] 1; port $n index; incr n
    }
}
# each column's write bitlines and DOUT at its ccpc's bottom edge, the column at x = K*W
set OY $CY
foreach k {0 1} {
    set x0 [expr {$k*$W}]
    foreach {p x1} {WBL 0.20 WBLB 4.70 DOUT 4.19} {
        T $p$k m2 [expr {$x0+$x1}] -7.12 [expr {$x0+$x1+0.20}] -6.92 1; port $n index; incr n
    }
}
T RDL m3 0 -1.59 0.20 -1.39 1; port $n index; incr n
set OY 0
set xr [expr {2*$W}]
T RSTR m2 [expr {$xr+0.20}] $ye [expr {$xr+0.40}] [expr {$ye+0.20}] 1; port $n index; incr n
T DET m2 [expr {$xr+0.675}] $ye [expr {$xr+0.875}] [expr {$ye+0.20}] 1; port $n index; incr n
set OY $CY
T VDD m1 0 -6.84 0.20 -6.62 1; port $n index; incr n
T VSS m1 0 -0.11 0.20 0.11 1; port $n index; incr n
set OY 0
catch {cellname delete (UNNAMED)}
save colrep
quit -noprompt
