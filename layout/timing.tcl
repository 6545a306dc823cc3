# timing: the timing block of solidread-linebuffer (cells/timing.spice), drawn in Magic.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/timing.tcl
# Writes build/layout/timing.mag and timing.gds. One row of static CMOS gates, in the corner below the decoder and
# beside the write drivers' row: the NMOS along the bottom (VSS rail and substrate tie at the bottom edge), the PMOS
# along the top (n-well, its tie and the VDD rail at the top edge), vertical gates shared by both, gates' contacts in
# the channel between them.
# Wiring in three directions: Metal1 local (contacts, rails, the channel's gate contacts and the output straps from
# NMOS to PMOS drains), Metal2 horizontal (four channel tracks T1..T4 for the nets between neighbouring gates, and
# the stacks' inner nodes over the NMOS), Metal3 vertical (drops from the Metal4 lines, the outputs up to the top edge)
# and Metal4 horizontal over the PMOS for the nets that run far: RE, WE, CLK, X, ENR, DET and RSTR.
# Ports: CLK, RE, WE at the left edge (Metal4); READ, RSUPB, WRITEB up to the top edge, toward the decoder (Metal3);
# at the right edge, toward the write drivers' row: WRITE (Metal1, y 2.25..2.51), a VDD tap (y 3.54..3.84) and the
# VSS rail (y 0..0.40), which meet the first write driver's WRITE, VDD and VSS rails by abutment when the two bottom
# edges align, and RSTR and DET on Metal4 for the replica at the row's far end (the write drivers use no Metal4).
# Gates, left to right: REB and WEB inverters, ENR = NOR2(WE, REB), AXB = NAND2(RE, X), ACC = NAND2(AXB, WEB),
# RSUPB = NAND2(CLK, ACC), READB = NAND3(CLK, ENR, X), READ, DONE = NOR2(RSTR, X), X = NOR2(DONE, DET), CLKW and
# CLKB, RSTR, WRITEB = NAND2(CLKW, WE), WRN = NAND2(CLKW, WE), WRITE.
# Each gate is typed below as its slots, left to right: a column {G net Ln wn Lp wp} (gate net, the NMOS's length and
# width, the PMOS's; width 0 where the row has no device) or a region {R ndrain pdrain} (the net on each row's
# diffusion there: VSS, VDD, a signal, i:NODE for a stack's inner node that is contacted, - uncontacted, "" none).
# Rectangles in um on the 5 nm grid.
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach f [glob -nocomplain timing.mag timing.gds timing.ext] { file delete $f }
source [file join $root layout cells.tcl]
drc off
load timing
set OY 0

# rows: NMOS bottom-aligned at yN, PMOS top-aligned at yP; channel tracks; Metal4 lines
set yN 0.80
set yP 6.70
set TOP 7.65
array set TY {1 3.05 2 3.46 3 3.87 4 4.28}
array set M4Y {RE 4.90 DET 4.90 WE 5.35 CLK 5.80 X 6.25 RSTR 6.25 ENR 6.70}

# a column of contacts (type t) centred at x, from y ya up to y yb, 0.34 um pitch
proc C {t xc ya yb} {
    set n 0
    for {set y $ya} {$y + 0.16 <= $yb + 1e-6} {set y [expr {$y + 0.34}]} {
        R $t [expr {$xc-0.08}] $y [expr {$xc+0.08}] [expr {$y + 0.16}]
        set last [expr {$y + 0.16}]
        incr n
    }
    return $last
}
proc sig {net} { expr {$net ne "" && $net ne "-" && $net ne "VSS" && $net ne "VDD" && ![string match i:* $net]} }

# one gate from its slots, its left edge at x; records each column's centre and net in COLS, each contacted
# region's centre and nets in REGS; returns the right edge
proc gate {name x slots} {
    global yN yP COLS REGS PADT STRAPT TY
    set n [llength $slots]
    # a drain strap (Metal1 from its drains to its track) and a neighbouring column's gate contact (on its own
    # track) clash where they come within 0.18 um vertically: there the contact steps 0.09 um away from the strap,
    # or where straps clash on both sides, the drains widen
    set clash {}
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $slots $i]
        set c {0 0}
        if {[lindex $s 0] eq "R" && ([sig [lindex $s 1]] || [sig [lindex $s 2]])} {
            set t $STRAPT($name.$i)
            set lo [expr {[sig [lindex $s 1]] ? $yN : $TY($t) - 0.15}]
            set hi [expr {[sig [lindex $s 2]] ? $yP : $TY($t) + 0.15}]
            set c {}
            foreach k [list [expr {$i-1}] [expr {$i+1}]] {
                set hit 0
                if {$k >= 0 && $k < $n} {
                    set tp $PADT($name.$k)
                    set hit [expr {$lo < $TY($tp) + 0.21 + 0.18 && $TY($tp) - 0.21 < $hi + 0.18}]
                }
                lappend c $hit
            }
        }
        lappend clash $c
    }
    set shift {}
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex [lindex $slots $i] 0] ne "G"} { lappend shift 0; continue }
        set l [expr {$i > 0 && [lindex [lindex $clash [expr {$i-1}]] 1]}]
        set r [expr {$i < $n-1 && [lindex [lindex $clash [expr {$i+1}]] 0]}]
        lappend shift [expr {$l && !$r ? 0.09 : (!$l && $r ? -0.09 : 0)}]
    }
    # x positions and widths
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $slots $i]
        if {[lindex $s 0] eq "G"} {
            lassign $s - net Ln wn Lp wp
            set w [expr {max($Ln, $Lp)}]
        } else {
            lassign $s - nn pn
            set sl [expr {$i > 0 ? [lindex $shift [expr {$i-1}]] : 0}]
            set sr [expr {$i < $n-1 ? [lindex $shift [expr {$i+1}]] : 0}]
            lassign [lindex $clash $i] cl cr
            if {($cl && $sl == 0) || ($cr && $sr == 0)} {
                # a strap 0.40 um from a contact that could not step away
                set w 0.68
            } elseif {$cl || $cr} {
                # a strap with its clashing neighbours stepped away
                set w 0.50
            } else {
                # 0.38 between two gate contacts, 0.08 more for each that stepped in
                set w [expr {0.38 + ($sl > 0 ? 0.08 : 0) + ($sr < 0 ? 0.08 : 0)}]
            }
            # and 0.45 where a contact lands beside a 0.15 um device
            foreach k [list [expr {$i-1}] [expr {$i+1}]] {
                if {$k < 0 || $k >= $n} continue
                set o [lindex $slots $k]
                foreach {rn wo} [list $nn [lindex $o 3] $pn [lindex $o 5]] {
                    if {$rn ne "" && $rn ne "-" && $wo > 0 && $wo < 0.30} { set w [expr {max($w, 0.45)}] }
                }
            }
        }
        lappend xs [list $x [expr {$x + $w}]]
        set x [expr {$x + $w}]
    }
    # each row: diffusion, contacts and Metal1
    foreach row {n p} {
        for {set i 0} {$i < $n} {incr i} {
            set s [lindex $slots $i]
            lassign [lindex $xs $i] x1 x2
            if {[lindex $s 0] eq "G"} {
                lassign $s - net Ln wn Lp wp
                set w [expr {$row eq "n" ? $wn : $wp}]
                if {$w <= 0} continue
                # the column's own diffusion, into each neighbouring region: all of it, or to 0.07 um from a
                # narrower neighbour's gate
                set a $x1; set b $x2
                foreach {j side} {-1 a 1 b} {
                    set k [expr {$i + $j}]
                    if {$k < 0 || $k >= $n} continue
                    lassign [lindex $xs $k] r1 r2
                    set k2 [expr {$i + 2*$j}]
                    set wo 0
                    if {$k2 >= 0 && $k2 < $n} {
                        set o [lindex $slots $k2]
                        set wo [expr {$row eq "n" ? [lindex $o 3] : [lindex $o 5]}]
                    }
                    set reg [lindex $slots $k]
                    set rn [expr {$row eq "n" ? [lindex $reg 1] : [lindex $reg 2]}]
                    if {$rn eq ""} continue
                    set cut [expr {($wo > 0 && $wo < $w) ? 0.07 : 0}]
                    if {$side eq "a"} { set a [expr {$r1 + $cut}] } else { set b [expr {$r2 - $cut}] }
                }
                drow $row $a $b $w
            } else {
                lassign $s - nn pn
                set net [expr {$row eq "n" ? $nn : $pn}]
                if {$net eq ""} continue
                # the region's own diffusion: the narrower neighbour's width, at least 0.30 where contacted
                set ws {}
                foreach k [list [expr {$i-1}] [expr {$i+1}]] {
                    if {$k < 0 || $k >= $n} continue
                    set o [lindex $slots $k]
                    set wo [expr {$row eq "n" ? [lindex $o 3] : [lindex $o 5]}]
                    if {$wo > 0} { lappend ws $wo }
                }
                set h [tcl::mathfunc::min {*}$ws]
                if {$net ne "-"} { set h [expr {max($h, 0.30)}] }
                set a $x1; set b $x2
                if {$i > 0} {
                    set o [lindex $slots [expr {$i-1}]]
                    set wo [expr {$row eq "n" ? [lindex $o 3] : [lindex $o 5]}]
                    if {$wo < $h} { set a [expr {$x1 + 0.07}] }
                }
                if {$i < $n-1} {
                    set o [lindex $slots [expr {$i+1}]]
                    set wo [expr {$row eq "n" ? [lindex $o 3] : [lindex $o 5]}]
                    if {$wo < $h} { set b [expr {$x2 - 0.07}] }
                }
                drow $row $a $b $h
                if {$net eq "-"} continue
                set xc [expr {($x1 + $x2)/2.0}]
                set REGS($name.$i) [list $xc $nn $pn]
                if {$row eq "n"} {
                    set ya [expr {$yN + 0.07}]
                    set yb [expr {min($yN + $h - 0.07, 2.45)}]
                    set top [C ndc $xc $ya $yb]
                    if {$net eq "VSS"} {
                        R m1 [expr {$xc-0.10}] 0.20 [expr {$xc+0.10}] [expr {$top+0.05}]
                    } else {
                        R m1 [expr {$xc-0.11}] [expr {$ya-0.05}] [expr {$xc+0.11}] [expr {$top+0.05}]
                    }
                } else {
                    set ya [expr {max($yP - $h + 0.07, 4.72)}]
                    set yb [expr {$yP - 0.07}]
                    # contacts from the top down
                    set nc [expr {int(floor(($yb - $ya - 0.16)/0.34 + 1e-6)) + 1}]
                    set y0 [expr {$yb - 0.16 - ($nc-1)*0.34}]
                    C pdc $xc $y0 $yb
                    if {$net eq "VDD"} {
                        R m1 [expr {$xc-0.10}] [expr {$y0-0.05}] [expr {$xc+0.10}] 7.20
                    } else {
                        R m1 [expr {$xc-0.11}] [expr {$y0-0.05}] [expr {$xc+0.11}] [expr {$yb+0.05}]
                    }
                }
            }
        }
    }
    # poly columns
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $slots $i]
        if {[lindex $s 0] ne "G"} continue
        lassign [lindex $xs $i] x1 x2
        lassign $s - net Ln wn Lp wp
        set COLS($name.$i) [list [expr {$x1 + min($Ln,$Lp)/2.0 + [lindex $shift $i]}] $net]
        set Lg [expr {min($Ln, $Lp)}]
        # through the channel at the narrower length
        set ylo [expr {$wn > 0 ? $yN - 0.18 : 2.90}]
        set yhi [expr {$wp > 0 ? $yP + 0.18 : 4.43}]
        R poly $x1 $ylo [expr {$x1 + $Lg}] $yhi
        if {$wn > 0} { R poly $x1 [expr {$yN - 0.18}] [expr {$x1 + $Ln}] [expr {$yN + $wn + 0.18}] }
        if {$wp > 0} { R poly $x1 [expr {$yP - $wp - 0.18}] [expr {$x1 + $Lp}] [expr {$yP + 0.18}] }
    }
    return $x
}
proc drow {row a b h} {
    global yN yP
    if {$row eq "n"} { R ndiff $a $yN $b [expr {$yN + $h}] } else { R pdiff $a [expr {$yP - $h}] $b $yP }
}

# ---------------------------------------------------------------- the gates
set G(A) {{R REB REB} {G RE 0.13 0.15 0.13 0.30} {R VSS VDD} {G WE 0.13 0.15 0.20 0.30} {R WEB WEB}}
set G(B) {{R VSS VDD} {G WE 0.13 0.15 0.13 0.60} {R ENR -} {G REB 0.13 0.15 0.13 0.60} {R VSS ENR}}
# AXB and ACC share a VSS/VDD region (ACC drawn mirrored: WEB at the rails, AXB at the output)
set G(C) {{R AXB VDD} {G RE 0.13 0.30 0.20 0.30} {R - AXB} {G X 0.13 0.30 0.20 0.30} {R VSS VDD}
          {G WEB 0.13 0.60 0.20 2.0} {R - ACC} {G AXB 0.13 0.60 0.20 2.0} {R ACC VDD}}
# RSUPB's stack, NAND2(CLK, ACC) with ACC's device split in two in series (each off device then has the other below
# it: the stack leaks a fraction of one device with the clock stopped high and ACC low): CLK's NMOS in 5 fingers
# (RSUPB | n23), ACC's upper device in 13 (n23 | n24), its lower in 13 (n24 | VSS), all 2.0 um; the inner nodes
# contacted region by region (n23 and n24 joined on Metal2 over the NMOS). The PMOS: CLK's on the last CLK column,
# ACC's on the last ACC column, the VDD region between each and its RSUPB drain.
set G(E) {{R RSUPB ""}}
for {set k 1} {$k <= 5} {incr k} {
    lappend G(E) [list G CLK 0.13 2.0 0.13 [expr {$k == 5 ? 0.8 : 0}]]
    if {$k == 5} { lappend G(E) {R i:n23 VDD} } elseif {$k % 2} { lappend G(E) {R i:n23 ""} } elseif {$k == 4} {
        lappend G(E) {R RSUPB RSUPB} } else { lappend G(E) {R RSUPB ""} }
}
for {set k 0} {$k < 13} {incr k} {
    lappend G(E) {G ACC 0.13 2.0 0.13 0}
    lappend G(E) [expr {$k % 2 ? {R i:n23 ""} : {R i:n24 ""}}]
}
for {set k 0} {$k < 13} {incr k} {
    lappend G(E) [list G ACC 0.13 2.0 0.13 [expr {$k == 12 ? 0.6 : 0}]]
    if {$k == 12} { lappend G(E) {R VSS RSUPB} } elseif {$k % 2} {
        lappend G(E) [expr {$k == 11 ? {R i:n24 VDD} : {R i:n24 ""}}] } else { lappend G(E) {R VSS ""} }
}
set G(F) {{R READB READB} {G CLK 0.13 1.8 0.13 1.0} {R i:n10 VDD} {G X 0.13 1.8 0.13 1.5} {R i:n11 READB}
          {G ENR 0.13 1.8 0.13 0.4} {R VSS VDD} {G ENR 0.13 1.8 0.13 0} {R i:n11 ""} {G X 0.13 1.8 0.13 0}
          {R i:n10 ""} {G CLK 0.13 1.8 0.13 0} {R READB ""}}
# READ and DONE share a VSS/VDD region
set G(G) {{R READ READ} {G READB 0.13 1.0 0.20 2.0} {R VSS VDD} {G READB 0.13 1.0 0.20 2.0} {R READ READ}
          {G READB 0.13 0 0.20 2.0} {R "" VDD} {G READB 0.13 0 0.20 2.0} {R "" READ} {G READB 0.13 0 0.20 2.0}
          {R VSS VDD} {G RSTR 0.13 0.30 0.13 0.80} {R DONE -} {G X 0.13 0.30 0.13 0.80} {R VSS DONE}}
set G(I) {{R VSS VDD} {G DONE 0.13 0.30 0.13 1.0} {R X -} {G DET 0.13 1.5 0.13 1.0} {R VSS X}}
set G(J) {{R CLKW CLKW} {G CLKB 0.13 1.0 0.13 2.0} {R VSS VDD} {G CLK 0.13 0.70 0.13 0.50} {R CLKB CLKB}}
set G(K) {{R VSS VDD} {G CLKW 0.13 0.60 0.20 1.6} {R RSTR RSTR}}
set G(L) {{R WRITEB WRITEB} {G CLKW 0.13 1.2 0.13 1.5} {R i:n13 VDD} {G WE 0.13 1.2 0.13 0.40} {R VSS WRITEB}
          {G WE 0.13 1.2 0.13 0} {R i:n13 ""} {G CLKW 0.13 1.2 0.13 0} {R WRITEB ""}}
set G(M) {{R WRN VDD} {G CLKW 0.13 2.0 0.13 0.80} {R - WRN} {G WE 0.13 2.0 0.13 0.80} {R VSS VDD}}
set G(N) {{R WRITE WRITE} {G WRN 0.13 1.8 0.20 2.1} {R VSS VDD} {G WRN 0.13 1.8 0.20 2.1} {R WRITE WRITE}
          {G WRN 0.13 0 0.20 2.1} {R "" VDD} {G WRN 0.13 0 0.20 2.1} {R "" WRITE} {G WRN 0.13 0 0.20 2.1} {R "" VDD}}

# ---------------------------------------------------------------- the channel's nets
# each on a track T1..T4: its pads (p, gate contacts on columns) and straps (s, drains), by gate and slot; a name
# keeps the first one's x for a Metal3 drop or riser. Known before the gates are drawn, which step their contacts
# clear of the straps.
set ROUTES {
    {1 {{s A.0} {p B.3}}}
    {1 {{s C.0} {s C.2} {p C.7}}}
    {1 {{p E.1} {p E.3} {p E.5} {p E.7} {p E.9} {p F.1} {p F.11}} xCLK1}
    {1 {{s G.12} {s G.14} {p I.1}}}
    {1 {{s J.4} {p J.1}}}
    {1 {{s L.0} {s L.4} {s L.8}} xWRITEB}
    {1 {{s M.0} {s M.2} {p N.1} {p N.3} {p N.5} {p N.7} {p N.9}}}
    {2 {{s A.4} {p C.5}}}
    {2 {{s E.0} {s E.4} {s E.8} {s E.62}}}
    {2 {{p F.3} {p F.9}} xXF}
    {2 {{s G.0} {s G.4} {s G.8}}}
    {2 {{p G.13} {s I.2} {s I.4}} xXH}
    {2 {{s J.0} {p K.1} {p L.1} {p L.7} {p M.1}}}
    {2 {{s N.0} {s N.4} {s N.8}}}
    {3 {{p A.3} {p B.1}} xWEA}
    {3 {{p C.1}} xREC}
    {3 {{s C.8} {s C.6} {p E.11} {p E.13} {p E.15} {p E.17} {p E.19} {p E.21} {p E.23} {p E.25} {p E.27} {p E.29} {p E.31} {p E.33} {p E.35} {p E.37} {p E.39} {p E.41} {p E.43} {p E.45} {p E.47} {p E.49} {p E.51} {p E.53} {p E.55} {p E.57} {p E.59} {p E.61}}}
    {3 {{s F.0} {s F.4} {s F.12} {p G.1} {p G.3} {p G.5} {p G.7} {p G.9}}}
    {3 {{p I.3}} xDET}
    {3 {{p J.3}} xCLKJ}
    {3 {{p L.3} {p L.5} {p M.3}} xWEL}
    {4 {{p A.1}} xREA}
    {4 {{s B.2} {s B.4}} xENRB}
    {4 {{p C.3}} xXC}
    {4 {{p F.5} {p F.7}} xENRF}
    {4 {{p G.11} {s K.2}} xRSTR}
}
foreach r $ROUTES {
    lassign $r t items
    foreach it $items {
        lassign $it kind gi
        if {$kind eq "p"} { set PADT($gi) $t } else { set STRAPT($gi) $t }
    }
}

set x 0.45
foreach g {A B C E F G I J K L M N} {
    set X0($g) $x
    set x [gate $g $x $G($g)]
    set X1($g) $x
    set x [expr {$x + 0.22}]
}
# the right margin holds the WRITE and VDD connections to the first write driver
set WT [expr {round(($x + 0.60)*100)/100.0}]

# ---------------------------------------------------------------- rails, ties, n-well
R m1 0 0 $WT 0.40
R psd 0.30 0.05 [expr {$WT-0.30}] 0.35
for {set xc 0.60} {$xc < $WT-0.45} {set xc [expr {$xc + 1.0}]} { R psc [expr {$xc-0.08}] 0.12 [expr {$xc+0.08}] 0.28 }
R m1 0 7.05 [expr {$WT-0.30}] 7.45
R nsd 0.30 7.10 [expr {$WT-0.30}] 7.40
for {set xc 0.60} {$xc < $WT-0.45} {set xc [expr {$xc + 1.0}]} { R nsc [expr {$xc-0.08}] 7.17 [expr {$xc+0.08}] 7.33 }
R nwell 0 3.70 $WT $TOP

# ---------------------------------------------------------------- wiring
# a gate's contact on column g.i at channel track t (poly pad, contact, Metal1, Via1); returns its x
proc pad {gi t} {
    global COLS TY
    lassign $COLS($gi) xc
    set y $TY($t)
    R poly [expr {$xc-0.15}] [expr {$y-0.15}] [expr {$xc+0.15}] [expr {$y+0.15}]
    R pc [expr {$xc-0.08}] [expr {$y-0.08}] [expr {$xc+0.08}] [expr {$y+0.08}]
    R m1 [expr {$xc-0.11}] [expr {$y-0.21}] [expr {$xc+0.11}] [expr {$y+0.21}]
    R via1 [expr {$xc-0.10}] [expr {$y-0.10}] [expr {$xc+0.10}] [expr {$y+0.10}]
    return $xc
}
# a drain's strap from region g.i into the channel, to track t (NMOS and PMOS drains of one net joined through)
proc strap {gi t} {
    global REGS TY yN yP
    lassign $REGS($gi) xc nn pn
    set y $TY($t)
    set lo [expr {[sig $nn] ? $yN + 0.10 : $y - 0.15}]
    set hi [expr {[sig $pn] ? $yP - 0.10 : $y + 0.15}]
    R m1 [expr {$xc-0.11}] $lo [expr {$xc+0.11}] $hi
    R via1 [expr {$xc-0.10}] [expr {$y-0.10}] [expr {$xc+0.10}] [expr {$y+0.10}]
    return $xc
}
# Metal2 along track t from x1 to x2 (via centres)
proc m2t {t x1 x2} {
    global TY
    R m2 [expr {$x1-0.15}] [expr {$TY($t)-0.10}] [expr {$x2+0.15}] [expr {$TY($t)+0.10}]
}
# a net in the channel: its pads and straps on track t, joined; returns the x of the first
proc net {t items} {
    set xs {}
    foreach it $items {
        lassign $it kind gi
        if {$kind eq "p"} { lappend xs [pad $gi $t] } else { lappend xs [strap $gi $t] }
    }
    set a [tcl::mathfunc::min {*}$xs]
    set b [tcl::mathfunc::max {*}$xs]
    # at least 0.72 um of Metal2 (M2.d)
    if {$b - $a < 0.42} { set c [expr {($a+$b)/2.0}]; set a [expr {$c-0.21}]; set b [expr {$c+0.21}] }
    m2t $t $a $b
    return [lindex $xs 0]
}
# Metal3 from track t at x up to y (Via2 at the track)
proc up {t x y} {
    global TY
    R via2 [expr {$x-0.10}] [expr {$TY($t)-0.10}] [expr {$x+0.10}] [expr {$TY($t)+0.10}]
    R m3 [expr {$x-0.10}] [expr {$TY($t)-0.15}] [expr {$x+0.10}] [expr {$y+0.15}]
}
# a drop from a Metal4 line: Metal3 from track t at x up to the line, Via3 there
proc drop {t x line} {
    global M4Y
    up $t $x $M4Y($line)
    R via3 [expr {$x-0.10}] [expr {$M4Y($line)-0.10}] [expr {$x+0.10}] [expr {$M4Y($line)+0.10}]
}
proc m4l {line x1 x2} {
    global M4Y
    R m4 $x1 [expr {$M4Y($line)-0.10}] $x2 [expr {$M4Y($line)+0.10}]
}
# a stack's inner node: Via1 on each of its contacted NMOS regions at y, joined on Metal2 over the NMOS
proc inner {y gis} {
    global REGS
    set xs {}
    foreach gi $gis {
        lassign $REGS($gi) xc
        R via1 [expr {$xc-0.10}] [expr {$y-0.10}] [expr {$xc+0.10}] [expr {$y+0.10}]
        lappend xs $xc
    }
    R m2 [expr {[lindex $xs 0]-0.15}] [expr {$y-0.10}] [expr {[lindex $xs end]+0.15}] [expr {$y+0.10}]
}

foreach r $ROUTES {
    lassign $r t items var
    set x [net $t $items]
    if {$var ne ""} { set $var $x }
}
set xRSUPB [lindex $REGS(E.4) 0]
set xREAD [lindex $REGS(G.4) 0]
set xRSTRK [lindex $REGS(K.2) 0]
# the stacks' inner nodes
inner 1.30 {E.2 E.6 E.10 E.14 E.18 E.22 E.26 E.30 E.34}
inner 1.75 {E.12 E.16 E.20 E.24 E.28 E.32 E.36 E.40 E.44 E.48 E.52 E.56 E.60}
inner 1.30 {F.2 F.10}
inner 1.75 {F.4 F.8}
inner 1.30 {L.2 L.6}
# Metal4 lines and their drops
drop 4 $xREA RE
drop 3 $xREC RE
m4l RE 0 [expr {$xREC+0.15}]
drop 3 $xWEA WE
drop 3 $xWEL WE
m4l WE 0 [expr {$xWEL+0.15}]
drop 1 $xCLK1 CLK
drop 3 $xCLKJ CLK
m4l CLK 0 [expr {$xCLKJ+0.15}]
drop 4 $xXC X
drop 2 $xXF X
drop 2 $xXH X
m4l X [expr {$xXC-0.15}] [expr {$xXH+0.15}]
drop 4 $xENRB ENR
drop 4 $xENRF ENR
m4l ENR [expr {$xENRB-0.15}] [expr {$xENRF+0.15}]
drop 3 $xDET DET
m4l DET [expr {$xDET-0.15}] $WT
drop 4 $xRSTRK RSTR
m4l RSTR [expr {$xRSTRK-0.15}] $WT
# at the right edge, level with the write drivers' rails when the two bottom edges align: WRITE on Metal1 (from the
# last WRITE drain, down past the empty NMOS row) and a VDD tap from the top rail; VSS's rails overlap
set xw [lindex $REGS(N.8) 0]
R m1 [expr {$xw-0.11}] 2.25 [expr {$xw+0.11}] 3.50
R m1 [expr {$xw-0.11}] 2.25 $WT 2.51
R m1 [expr {$WT-0.30}] 3.54 [expr {$WT-0.10}] 7.45
R m1 [expr {$WT-0.30}] 3.54 $WT 3.84
# the read strobe, the supply switches' gate and the write strobe up to the top edge
up 2 $xREAD [expr {$TOP-0.15}]
up 2 $xRSUPB [expr {$TOP-0.15}]
up 1 $xWRITEB [expr {$TOP-0.15}]

# ---------------------------------------------------------------- ports, in the schematic's order
proc edge {name l x1 y1 x2 y2 n} { T $name $l $x1 $y1 $x2 $y2 1; port $n index }
edge CLK m4 0 [expr {$M4Y(CLK)-0.10}] 0.20 [expr {$M4Y(CLK)+0.10}] 1
edge RE m4 0 [expr {$M4Y(RE)-0.10}] 0.20 [expr {$M4Y(RE)+0.10}] 2
edge WE m4 0 [expr {$M4Y(WE)-0.10}] 0.20 [expr {$M4Y(WE)+0.10}] 3
edge DET m4 [expr {$WT-0.20}] [expr {$M4Y(DET)-0.10}] $WT [expr {$M4Y(DET)+0.10}] 4
edge READ m3 [expr {$xREAD-0.10}] [expr {$TOP-0.20}] [expr {$xREAD+0.10}] $TOP 5
edge RSUPB m3 [expr {$xRSUPB-0.10}] [expr {$TOP-0.20}] [expr {$xRSUPB+0.10}] $TOP 6
edge WRITE m1 [expr {$WT-0.20}] 2.25 $WT 2.51 7
edge WRITEB m3 [expr {$xWRITEB-0.10}] [expr {$TOP-0.20}] [expr {$xWRITEB+0.10}] $TOP 8
edge RSTR m4 [expr {$WT-0.20}] [expr {$M4Y(RSTR)-0.10}] $WT [expr {$M4Y(RSTR)+0.10}] 9
edge VDD m1 0 7.05 0.20 7.45 10
edge VSS m1 0 0 0.20 0.40 11
puts "timing: [format %.2f $WT] x $TOP um; READ x [format %.2f $xREAD], RSUPB x [format %.2f $xRSUPB], WRITEB x [format %.2f $xWRITEB]"
catch {cellname delete (UNNAMED)}
writeall force timing
gds write timing.gds
quit -noprompt
