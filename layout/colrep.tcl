# colrep: the last data column with the replica abutted at its right edge, for the LVS of the pair (design review
# R26): the read wordlines and RDL join by abutment; the write wordlines and the replica's EN must not.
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
identify xcol
getcell replica child 0 0 parent ${W}um 0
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
set OY $CY
T WBL m2 0.20 -7.12 0.40 -6.92 1; port $n index; incr n
T WBLB m2 4.70 -7.12 4.90 -6.92 1; port $n index; incr n
T DOUT m2 4.19 -7.12 4.39 -6.92 1; port $n index; incr n
T RDL m3 0 -1.59 0.20 -1.39 1; port $n index; incr n
set OY 0
T RSTR m2 [expr {$W+0.20}] $ye [expr {$W+0.40}] [expr {$ye+0.20}] 1; port $n index; incr n
T DET m2 [expr {$W+0.675}] $ye [expr {$W+0.875}] [expr {$ye+0.20}] 1; port $n index; incr n
set OY $CY
T VDD m1 0 -6.84 0.20 -6.62 1; port $n index; incr n
T VSS m1 0 -0.11 0.20 0.11 1; port $n index; incr n
set OY 0
catch {cellname delete (UNNAMED)}
save colrep
quit -noprompt
