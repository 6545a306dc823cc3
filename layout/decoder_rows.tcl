# decoder_rows: the decoder's row slices of solidread-linebuffer drawn in Magic: the read line (decoder_rline), the
# write line (decoder_wline) and the RDL line (decoder_dline) of cells/decoder.spice, at its sizes.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/decoder_rows.tcl
# Writes build/layout/decoder_{rline,wline,dline}.mag and a .gds of each (make layout-decrow).
#
# A row's two slices sit side by side within the row pitch H = 3.05 um, in row 0's orientation (the array flips odd
# rows about y = H): VSS rail (Metal1) and substrate tie along y = 0, VDD rail and n-well tie along y = H, shared
# with the flipped neighbour, so that slices stack by abutment. Across y: NMOS band | lane | PMOS band, where the lane
# between the bands holds every gate's poly bar and contact and the Metal1 that joins a stage's drains to the next
# stage's gate. Stages run left to right in signal order, each as vertical fingers at a 0.51 um pitch (0.58 at L 0.20).
#
# Wordlines, in the column's coordinates at its left edge: RWL Metal3 y 0.40..0.60, WWL Metal3 y 0.94..1.14.
#   decoder_wline | decoder_rline | column        (x grows to the right; the read slice abuts the column)
# The read slice carries RWL to its right edge on the RWL track; the write slice carries WWL to its right edge on the
# WWL track, and the read slice keeps that track (Metal3 y 0.73..1.35 with its spacing) free over its whole width:
# the assembly draws WWL there as one Metal3 strip from the write slice's edge across the read slice to the column.
# The read line is the critical one, so it has the short way to the array.
#
# Switched rails: VR (the header's side) and VN (the footer's) run as vertical Metal2 tracks, 0.30 um wide, from
# y = 0 to y = H at a fixed x in each slice, so the sixteen rows' tracks join by abutment into four straight lines down
# the decoder that the assembly ties to decoder_rhead at one end: no Metal2 crosses them in the slice. Inside a slice
# VR reaches the line PMOS sources on a Metal2 bar over the PMOS band, VN the first inverter's NMOS sources on a
# Metal2 bar over the NMOS band, and the read NOR2's VR end reaches the line PMOS's bar on Metal3 (over the VN track).
#
# Inputs: each predecode or enable input is a labelled Metal3 pad over its gate contact (via stack), clear of the
# wordline tracks; the assembly runs the predecode lines (Hh, Lk, RPk, WRITEB) as vertical Metal4 buses over the
# slices and drops one Via3 on each pad (or a short Metal3 jog to the bus), so no slice needs a drawing of its own
# per row.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
# start from nothing of its own (the column's and the replica's cells stay)
foreach c {decoder_rline decoder_wline decoder_dline} { file delete -force $c.mag $c.ext $c.gds }
# R (a rectangle) and T (a labelled one) from the column's procedures
source [file join $root layout cells.tcl]
set OY 0
drc off

# ---------------------------------------------------------------- the slice template
# band NT HT: the NMOS band's top NT (devices stand on y 0.48: the tie's pSD 0.30 from every NMOS gate, pSD.j) and
# the slice height HT. The lane is centred 0.31 above NT (the n-well edge: NW.d and NW.c, 0.31 each way), the PMOS
# band hangs from PT = HT - 0.48 (its pSD 0.30 past the gates, short of the n-well tie's nSD, pSD.i) down to at most
# NT + 0.62. In a row (NT 0.95): NMOS fingers up to 0.47 um, PMOS fingers up to 1.00 um. Metal2 levels (via
# centres): NB over the NMOS band, LB and UB over the PMOS band; the lane's own Metal2 for the gates' via stacks.
proc band {nt ht} {
    global NT HT LY PT NB LB UB
    set NT $nt; set HT $ht
    set LY [expr {$nt + 0.31}]
    set PT [expr {$ht - 0.48}]
    set NB 0.55
    set LB [expr {$PT - 0.67}]
    set UB [expr {$PT - 0.16}]
}
proc snap {v} { expr {round($v / 0.005) * 0.005} }
# contact bottoms across a width w from y1: as many 0.16 contacts at 0.34 as fit with 0.07 of diffusion, centred
proc cys {y1 w} {
    set n [expr {int(($w - 0.14 + 0.18) / 0.34 + 1e-6)}]
    if {$n < 1} { set n 1 }
    set y0 [expr {$y1 + floor((($w - ($n * 0.34 - 0.18)) / 2) / 0.005 + 1e-6) * 0.005}]
    set l {}
    for {set k 0} {$k < $n} {incr k} { lappend l [snap [expr {$y0 + $k * 0.34}]] }
    return $l
}
proc dy {t w} {
    global PT
    if {$t eq "n"} { return [list 0.48 [expr {0.48 + $w}]] }
    return [list [expr {$PT - $w}] $PT]
}
# fet T X0 W L NF: a device of NF fingers of width W, strip (source/drain contact column) i at X0 + i * (0.38 + L),
# contacts in every strip, each gate from 0.18 past the far diffusion edge to the lane's poly bar. Returns the strips.
proc fet {t x0 w l nf} {
    global LY
    set p [expr {0.38 + $l}]
    lassign [dy $t $w] y1 y2
    if {$t eq "n"} {
        set d ndiff; set c ndc; set g1 [expr {$y1 - 0.18}]; set g2 [expr {$LY + 0.065}]
    } else {
        set d pdiff; set c pdc; set g1 [expr {$LY - 0.065}]; set g2 [expr {$y2 + 0.18}]
    }
    R $d [expr {$x0 - 0.15}] $y1 [snap [expr {$x0 + $nf * $p + 0.15}]] $y2
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [snap [expr {$x0 + $i * $p}]]
        lappend xs $cx
        foreach yc [cys $y1 $w] { R $c [expr {$cx - 0.08}] $yc [expr {$cx + 0.08}] [expr {$yc + 0.16}] }
        if {$i < $nf} {
            set gx [expr {$cx + 0.19}]
            R poly $gx $g1 [snap [expr {$gx + $l}]] $g2
        }
    }
    return $xs
}
proc v1 {x y} { R via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}] }
proc v2 {x y} { R via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}] }
# a horizontal bar 0.30 high centred on y
proc hb {l y x1 x2} { R $l $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
# st T CX W TO...: the Metal1 over a strip's contacts, taken on to the rail, into the lane, or to a Via1 at NB, LB or UB
proc st {t cx w args} {
    global LY HT NB LB UB
    lassign [dy $t $w] y1 y2
    set cs [cys $y1 $w]
    set lo [expr {[lindex $cs 0] - 0.05}]
    set hi [expr {[lindex $cs end] + 0.21}]
    foreach to $args {
        switch $to {
            rail { if {$t eq "n"} { set lo -0.16 } else { set hi $HT } }
            lane { if {$t eq "n"} { set hi [expr {$LY + 0.12}] } else { set lo [expr {$LY - 0.12}] } }
            default {
                set yv [set $to]
                v1 $cx $yv
                set lo [expr {min($lo, $yv - 0.15)}]
                set hi [expr {max($hi, $yv + 0.15)}]
            }
        }
    }
    # Metal1 area: at least 0.40 um of a 0.24 um strip
    if {$hi - $lo < 0.40} { if {$t eq "n"} { set hi [expr {$lo + 0.40}] } else { set lo [expr {$hi - 0.40}] } }
    R m1 [expr {$cx - 0.12}] $lo [expr {$cx + 0.12}] $hi
}
# the lane: a gate's poly bar, a gate contact (0.30 pad; Metal1 0.26 x 0.36), Metal1 along the lane
proc gbar {x1 x2} { global LY; R poly $x1 [expr {$LY - 0.065}] $x2 [expr {$LY + 0.065}] }
# (the pad runs on from x1 to x2 where it would leave a notch under 0.18 um beside a finger)
# (its Metal1 0.36 high for a via's landing, or h high where lane Metal1 joins it)
proc gpc {x {x1 {}} {x2 {}} {h 0.36}} {
    global LY
    if {$x1 eq {}} { set x1 [expr {$x - 0.15}] }
    if {$x2 eq {}} { set x2 [expr {$x + 0.15}] }
    R poly $x1 [expr {$LY - 0.15}] $x2 [expr {$LY + 0.15}]
    R pc [expr {$x - 0.08}] [expr {$LY - 0.08}] [expr {$x + 0.08}] [expr {$LY + 0.08}]
    R m1 [expr {$x - 0.13}] [expr {$LY - $h / 2}] [expr {$x + 0.13}] [expr {$LY + $h / 2}]
}
proc lm {x1 x2} { global LY; R m1 $x1 [expr {$LY - 0.12}] $x2 [expr {$LY + 0.12}] }
# a gate contact's via stack to a labelled Metal3 pad (port idx): up from the lane to a pad at y 1.35..1.65 (the read
# slice, clear of the WWL track that passes over it), or down to one on the lane (the write slice)
proc pin {name x up idx} {
    global LY
    v1 $x $LY
    if {$up} {
        R m2 [expr {$x - 0.15}] [expr {$LY - 0.15}] [expr {$x + 0.15}] 1.65
        v2 $x 1.50
        T $name m3 [expr {$x - 0.30}] 1.35 [expr {$x + 0.30}] 1.65 1
    } else {
        R m2 [expr {$x - 0.15}] [expr {$LY - 0.33}] [expr {$x + 0.15}] [expr {$LY + 0.15}]
        v2 $x [expr {$LY - 0.13}]
        T $name m3 [expr {$x - 0.30}] [expr {$LY - 0.28}] [expr {$x + 0.30}] [expr {$LY + 0.02}] 1
    }
    port $idx index
}
# rails, ties and n-well across a slice of width w; with edge 1 (the read slice's right edge, which abuts the
# column) the n-well's last 0.05 um starts at NT + 0.45, 0.31 um from the bitcell's read-stack diffusion (x 0.30,
# up to y 1.25 at the column's edge: NW.d in the assembly)
proc ties {w {edge 0}} {
    global NT HT
    R m1 0 -0.16 $w 0.16
    R m1 0 [expr {$HT - 0.16}] $w [expr {$HT + 0.16}]
    R psd 0.15 -0.15 [expr {$w - 0.15}] 0.15
    R nsd 0.25 [expr {$HT - 0.15}] [expr {$w - 0.25}] [expr {$HT + 0.15}]
    for {set x 0.45} {$x < $w - 0.30} {set x [expr {$x + 0.90}]} {
        R psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
        R nsc [expr {$x - 0.08}] [expr {$HT - 0.08}] [expr {$x + 0.08}] [expr {$HT + 0.08}]
    }
    if {$edge} {
        R nwell 0 [expr {$NT + 0.31}] [expr {$w - 0.05}] [expr {$HT + 0.39}]
        R nwell [expr {$w - 0.05}] [expr {$NT + 0.45}] $w [expr {$HT + 0.39}]
    } else {
        R nwell 0 [expr {$NT + 0.31}] $w [expr {$HT + 0.39}]
    }
}
# a switched rail's vertical Metal2 track at x, over the slice's height
proc track {name x idx} {
    global HT
    T $name m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $HT 1
    port $idx index
}
proc rails {w ivdd ivss} {
    global HT
    T VDD m1 0 [expr {$HT - 0.16}] 0.40 [expr {$HT + 0.16}] 1; port $ivdd index
    T VSS m1 0 -0.16 0.40 0.16 1; port $ivss index
}

# ---------------------------------------------------------------- decoder_rline (20.15 x 3.05 um)
# NOR2(PA, EN) | first inverter | line inverter (20 fingers) | RWL out at the right edge.
proc draw_rline {} {
    global LY LB UB NB HT
    load decoder_rline
    band 0.95 3.05
    # the width W follows the line PMOS (20.15 um); rails, ties and n-well are drawn last
    # NOR2: PMOS stack as two groups sharing the n1 strips, 3 fingers of 0.80 each (XMp2 on EN, then XMp1 on PA):
    #   x | EN | n1 | EN | x | EN | n1 | PA | VR | PA | n1 | PA | VR
    # NMOS XMn2 (EN, 2 x 0.40) under the first two EN fingers, XMn1 (PA, 0.40) under the first PA finger.
    set s [fet p 0.80 0.80 0.13 6]
    set a [fet n 0.80 0.40 0.13 2]
    set b [fet n 2.33 0.40 0.13 1]
    foreach i {0 2} { st p [lindex $s $i] 0.80 lane }
    foreach i {1 3 5} { st p [lindex $s $i] 0.80 LB }
    foreach i {4 6} { st p [lindex $s $i] 0.80 UB }
    st n [lindex $a 0] 0.40 lane
    st n [lindex $a 1] 0.40 rail
    st n [lindex $a 2] 0.40 lane
    st n [lindex $b 0] 0.40 lane NB
    st n [lindex $b 1] 0.40 rail
    hb m2 $LB 1.16 3.50
    hb m2 $UB 2.69 4.01
    # x along the lane, then on Metal2 over the NMOS band to the first inverter's gate
    lm 0.68 2.45
    hb m2 $NB 2.18 4.52
    # EN: gate contact left of the stack; PA: right of it (over the VR strip, which stays in the PMOS band)
    gbar 0.20 2.14
    gpc 0.35
    gbar 2.52 4.01
    gpc 3.86 3.54
    pin PA 3.86 1 1
    pin EN 0.35 1 2
    # first inverter: XMn3 3.6u as 8 x 0.45 (sources on VN), XMp3 1.8u as 2 x 0.90 (sources on VDD)
    set n [fet n 4.88 0.45 0.13 8]
    set p [fet p 4.88 0.90 0.13 2]
    foreach i {0 2 4 6 8} { st n [lindex $n $i] 0.45 NB }
    foreach i {1 3 5 7} { st n [lindex $n $i] 0.45 lane }
    st p [lindex $p 0] 0.90 rail
    st p [lindex $p 1] 0.90 lane
    st p [lindex $p 2] 0.90 rail
    hb m2 $NB 4.73 9.11
    gbar 4.22 8.77
    gpc 4.37
    # x arrives from NB
    R m2 4.22 0.40 4.52 [expr {$LY + 0.15}]
    v1 4.37 $LY
    # y along the lane to the line inverter's gate
    lm 5.27 9.60
    # line inverter: XMp4 20u as 20 x 1.0 (sources on VR), XMn4 2.4u as 6 x 0.40; the slice ends 0.33 um past the
    # PMOS (its n-well enclosure and the column's poly at the edge). LP, the line PMOS's length, sets its pitch.
    set LP 0.13
    set p [fet p 9.47 1.00 $LP 20]
    set n [fet n 9.47 0.40 0.13 6]
    for {set i 0} {$i <= 20} {incr i} {
        if {$i % 2} { st p [lindex $p $i] 1.00 lane } else { st p [lindex $p $i] 1.00 UB }
    }
    foreach i {0 2 4 6} { st n [lindex $n $i] 0.40 rail }
    foreach i {1 3 5} { st n [lindex $n $i] 0.40 lane }
    set xe [lindex $p end]
    set W [snap [expr {$xe + 0.48}]]
    hb m2 $UB 9.32 [expr {$xe + 0.15}]
    gbar 9.32 [snap [expr {[lindex $p end-1] + 0.19 + $LP}]]
    gpc 9.47 9.32 9.79 0.24
    lm 9.86 [expr {[lindex $p end-1] + 0.12}]
    # VR: the NOR2's VR strips on Metal3 over the first inverter (and the VN track) to the line PMOS's bar
    v2 3.35 $UB
    set x1 [lindex $p 1]
    hb m3 $UB 3.20 [expr {$x1 + 0.15}]
    v2 $x1 $UB
    # RWL: from the lane (at the PMOS's tenth strip) down on Metal2 to the RWL track, Metal3 to the right edge
    set xw [lindex $p 9]
    v1 $xw $LY
    R m2 [expr {$xw - 0.15}] 0.35 [expr {$xw + 0.15}] [expr {$LY + 0.15}]
    v2 $xw 0.50
    T WL m3 [expr {$xw - 0.15}] 0.40 $W 0.60 1
    port 3 index
    track VR 9.47 4
    track VN 6.41 5
    ties $W 1
    rails $W 6 7
}

# ---------------------------------------------------------------- decoder_wline (9.96 x 3.05 um)
# NOR3(PA, PB, EN) | first inverter | line inverter | WWL out at the right edge.
proc draw_wline {} {
    global LY LB UB NB HT
    load decoder_wline
    band 0.95 3.05
    set W 9.96
    ties $W
    # NOR3 (decoder_nor3): the 3-high PMOS stack as three islands of two 0.60 fingers, each device's fingers side
    # by side so that no gate bar crosses another, the stack's middle nodes joined on Metal2 (n1 at LB, n2 at UB):
    #   VDD | PA | n1 | PA | VDD  ||  n1 | PB | n2 | PB | n1  ||  n2 | EN | x | EN | n2
    # NMOS 0.30 each under one finger of its input: PA (first), PB (third), EN (last).
    set s [concat [fet p 0.50 0.60 0.13 2] [fet p 2.03 0.60 0.13 2] [fet p 3.56 0.60 0.13 2]]
    set na [fet n 0.50 0.30 0.13 1]
    set nb [fet n 2.03 0.30 0.13 1]
    set nc [fet n 4.07 0.30 0.13 1]
    foreach i {0 2} { st p [lindex $s $i] 0.60 rail }
    foreach i {1 3 5} { st p [lindex $s $i] 0.60 LB }
    foreach i {4 6 8} { st p [lindex $s $i] 0.60 UB }
    st p [lindex $s 7] 0.60 lane
    st n [lindex $na 0] 0.30 rail
    st n [lindex $na 1] 0.30 NB
    st n [lindex $nb 0] 0.30 NB
    st n [lindex $nb 1] 0.30 rail
    st n [lindex $nc 0] 0.30 NB lane
    st n [lindex $nc 1] 0.30 rail
    hb m2 $LB 0.86 3.20
    hb m2 $UB 2.39 4.73
    # gate contacts between each pair's fingers (PA, PB) and past the last (EN); pads at the lane's level
    gbar 0.69 1.33
    gpc 1.01 0.69 1.33
    gbar 2.22 2.86
    gpc 2.54 2.22 2.86
    gbar 3.75 4.73
    gpc 4.58 4.26
    pin PA 1.01 0 1
    pin PB 2.54 0 2
    pin EN 4.58 0 3
    # x on Metal2 over the NMOS band to the first inverter's gate
    hb m2 $NB 0.86 5.25
    R m2 4.95 0.40 5.25 [expr {$LY + 0.15}]
    v1 5.10 $LY
    # first inverter: XMp1 0.80 (VDD), XMn1 0.60 as 2 x 0.30 (VN): y | VN | y below, y | VDD above
    set n [fet n 5.61 0.30 0.13 2]
    set p [fet p 5.61 0.80 0.13 1]
    st n [lindex $n 0] 0.30 lane
    st n [lindex $n 1] 0.30 NB
    st n [lindex $n 2] 0.30 lane
    st p [lindex $p 0] 0.80 lane
    st p [lindex $p 1] 0.80 rail
    gbar 4.95 6.44
    gpc 5.10
    lm 5.49 7.27
    # line inverter: XMp2 2.3u/0.20 as 4 x 0.575 (sources on VR), XMn2 1.2u as 3 x 0.40
    set p [fet p 7.14 0.575 0.20 4]
    set n [fet n 7.14 0.40 0.13 3]
    foreach i {0 2 4} { st p [lindex $p $i] 0.575 UB }
    foreach i {1 3} { st p [lindex $p $i] 0.575 lane }
    foreach i {0 2} { st n [lindex $n $i] 0.40 rail }
    foreach i {1 3} { st n [lindex $n $i] 0.40 lane }
    hb m2 $UB 6.99 9.61
    gbar 6.99 9.27
    gpc 7.14 6.99 7.53 0.24
    lm 7.53 9.05
    # WWL: down on Metal2 to the WWL track, Metal3 to the right edge
    v1 8.88 $LY
    R m2 8.73 0.89 9.03 [expr {$LY + 0.15}]
    v2 8.88 1.04
    T WL m3 8.73 0.94 $W 1.14 1
    port 4 index
    track VR 7.14 5
    track VN 6.12 6
    rails $W 7 8
}

# ---------------------------------------------------------------- decoder_dline (26.29 x 4.13 um)
# NAND3(VDD, VDD, EN) | NOR2(VSS, p) | first inverter | line inverter (20 fingers) | RDL out at the right edge.
# One slice, below row 0 beside the ccpc band, so its height is its own: 4.13 um, for the NAND3's 3-high NMOS stack
# and the NOR2's 2-high PMOS stack of 4.5 um each, drawn with horizontal gates (one finger of the whole width each, so
# the stacks' middle nodes need no wiring). Drawn in the rows' orientation (VSS at y = 0): the assembly places it
# flipped under row 0, so that its VSS rail is row 0's. RDL leaves on Metal3 y 0.40..0.60 at the right edge (the
# assembly takes it to the column's RDL port, Metal3 y -2.79..-2.59 at the column's left edge); VR and VN are vertical
# Metal2 tracks as in the rows, which the NAND3's VN row and the NOR2's VR row reach on Metal3.
# hrow T X0 W Y: a row of contacts across a horizontal device of width W (x), bottom at y, with its Metal1
proc hrow {t x0 w y} {
    set n [expr {int(($w - 0.14 + 0.18) / 0.34 + 1e-6)}]
    set o [expr {floor((($w - ($n * 0.34 - 0.18)) / 2) / 0.005 + 1e-6) * 0.005}]
    for {set k 0} {$k < $n} {incr k} {
        set cx [snap [expr {$x0 + $o + $k * 0.34}]]
        R [expr {$t eq "n" ? "ndc" : "pdc"}] $cx $y [expr {$cx + 0.16}] [expr {$y + 0.16}]
    }
    R m1 [snap [expr {$x0 + $o - 0.05}]] [expr {$y - 0.05}] [snap [expr {$x0 + $o + $n * 0.34 - 0.13}]] [expr {$y + 0.21}]
}
proc draw_dline {} {
    global LY LB UB NB HT PT
    load decoder_dline
    band 1.91 4.13
    set W 26.29
    ties $W
    # NAND3 (its own decoder_nand3, A = B = VDD): the NMOS stack 4.5 um wide at x 0.90..5.40, from the bottom
    #   VN contacts | A | B | EN | p contacts          (the A/B gates joined at the left, contacted to VDD)
    R ndiff 0.90 0.48 5.40 1.91
    hrow n 0.90 4.50 0.55
    hrow n 0.90 4.50 1.68
    R poly 0.35 0.82 5.58 0.95
    R poly 0.35 1.13 5.58 1.26
    R poly 0.35 0.82 0.65 1.26
    R pc 0.42 0.96 0.58 1.12
    R poly 0.72 1.44 6.10 1.57
    R poly 5.80 1.355 6.10 1.655
    R pc 5.87 1.425 6.03 1.585
    # VDD for the A/B gates (and the tied PMOS gates): a Metal1 column up to the VDD rail
    R m1 0.37 0.91 0.63 $HT
    # its PMOS: XMp1/XMp2 (gates VDD, 0.40 each) as one island VDD | A | p | B | VDD; XMp3 (EN, 2.0u) as 2 x 1.0
    set q [fet p 2.89 0.40 0.13 2]
    set r [fet p 4.42 1.00 0.13 2]
    foreach i {0 2} { st p [lindex $q $i] 0.40 rail; st p [lindex $r $i] 1.00 rail }
    foreach x [list [lindex $q 1] [lindex $r 1]] {
        st p $x 1.00 lane
        # p: the NMOS stack's top row up to the lane under each p strip
        R m1 [expr {$x - 0.12}] 1.63 [expr {$x + 0.12}] $LY
    }
    st p [lindex $q 1] 0.40 lane
    gbar 0.35 3.72
    gpc 0.50
    gbar 4.61 6.10
    gpc 5.95
    lm 3.28 5.05
    # EN: the stack's gate contact and the PMOS gates' joined by a Metal1 column; the pin over the former
    R m1 5.82 1.355 6.08 [expr {$LY + 0.18}]
    v1 5.95 1.505
    R m2 5.80 1.30 6.10 1.80
    v2 5.95 1.55
    T EN m3 5.65 1.40 6.25 1.70 1
    port 1 index
    # p over the EN contact on the lane's Metal2 to the NOR2's gate contact
    v1 4.93 $LY
    hb m2 $LY 4.78 6.60
    # NOR2 (PA tied low): the PMOS stack 4.5 um wide at x 7.00..11.50, from the bottom
    #   x contacts | p (XMp2) | VSS (XMp1) | VR contacts
    R pdiff 7.00 2.53 11.50 3.65
    hrow p 7.00 4.50 2.60
    hrow p 7.00 4.50 3.42
    R poly 6.30 2.87 11.68 3.00
    R poly 6.82 3.18 12.20 3.31
    R poly 6.30 2.785 6.60 3.085
    R pc 6.37 2.855 6.53 3.015
    R poly 11.90 3.095 12.20 3.395
    R pc 11.97 3.165 12.13 3.325
    # p: the lane's Metal2 down onto a Metal1 column to the gate contact; the NMOS p fingers' bar joins the PMOS gate
    # in poly on the left
    v1 6.45 $LY
    R m1 6.32 [expr {$LY - 0.15}] 6.58 3.085
    R poly 6.30 [expr {$LY - 0.065}] 6.60 2.785
    # VSS gates (XMp1, XMn1): a Metal1 column down to the VSS rail
    R m1 11.92 0 12.18 3.395
    # its NMOS: XMn2 (p, 1.5u) as 2 x 0.75, VSS | x | VSS; XMn1 (VSS, 0.40) x | VSS
    set m [fet n 7.20 0.75 0.13 2]
    set k [fet n 8.94 0.40 0.13 1]
    st n [lindex $m 0] 0.75 rail
    st n [lindex $m 2] 0.75 rail
    st n [lindex $k 1] 0.40 rail
    # x: the NMOS drains up through the lane to the PMOS stack's bottom row
    st n [lindex $m 1] 0.75 lane
    st n [lindex $k 0] 0.40 lane
    foreach x [list [lindex $m 1] [lindex $k 0]] { R m1 [expr {$x - 0.12}] 1.00 [expr {$x + 0.12}] 2.81 }
    gbar 6.30 8.03
    gbar 9.13 12.20
    gpc 12.05
    lm 7.59 9.06
    # x on the lane's Metal2 over the VSS column to the first inverter
    v1 8.94 $LY
    hb m2 $LY 8.79 12.70
    v1 12.55 $LY
    # VR: the stack's top row by a via stack onto Metal3, along to the line PMOS's bar
    v1 11.20 $UB
    R m2 10.95 [expr {$UB - 0.15}] 11.45 [expr {$UB + 0.15}]
    v2 11.20 $UB
    hb m3 $UB 11.05 16.27
    # first inverter: XMn3 4.0u as 4 x 1.0 (VN), XMp3 2.2u as 2 x 1.1 (VDD)
    set n [fet n 13.06 1.00 0.13 4]
    set p [fet p 13.06 1.10 0.13 2]
    foreach i {0 2 4} { st n [lindex $n $i] 1.00 NB }
    foreach i {1 3} { st n [lindex $n $i] 1.00 lane }
    st p [lindex $p 0] 1.10 rail
    st p [lindex $p 1] 1.10 lane
    st p [lindex $p 2] 1.10 rail
    hb m2 $NB 12.91 15.25
    gbar 12.40 14.91
    gpc 12.55
    lm 13.45 15.74
    # VN: the NAND3's VN row by a via stack onto Metal3, along the bottom to the VN track
    v1 1.20 0.63
    R m2 0.95 0.48 1.45 0.78
    v2 1.20 0.63
    hb m3 0.63 1.05 13.72
    v2 13.57 0.63
    # line inverter: XMp4 20u as 20 x 1.0 (VR), XMn4 2.2u as 2 x 1.1
    set p [fet p 15.61 1.00 0.13 20]
    set n [fet n 15.61 1.10 0.13 2]
    for {set i 0} {$i <= 20} {incr i} {
        if {$i % 2} { st p [lindex $p $i] 1.00 lane } else { st p [lindex $p $i] 1.00 UB }
    }
    foreach i {0 2} { st n [lindex $n $i] 1.10 rail }
    st n [lindex $n 1] 1.10 lane
    hb m2 $UB 15.46 25.96
    gbar 15.46 25.62
    gpc 15.61 15.46 15.93 0.24
    lm 16.00 25.42
    v2 16.12 $UB
    # RDL: down on Metal2 to Metal3 y 0.40..0.60, out at the right edge
    v1 20.20 $LY
    R m2 20.05 0.35 20.35 [expr {$LY + 0.15}]
    v2 20.20 0.50
    T WL m3 20.05 0.40 $W 0.60 1
    port 2 index
    track VR 15.61 3
    track VN 13.57 4
    rails $W 5 6
}

draw_rline
draw_wline
draw_dline

foreach c {decoder_rline decoder_wline decoder_dline} {
    load $c
    catch {cellname delete (UNNAMED)}
    save $c
    gds write $c.gds
}
quit -noprompt
