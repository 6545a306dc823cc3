* colread: the drawn column alone, a switch read in both directions: RWL 50% to the read bitlines' crossing.
* signoff/column.toml simulates the column's extracted netlist (wiring capacitance from the drawing).
* VDD from an ideal source ramped from 0 V through the bench supply network (supply.inc); every other line from a
* 100 ps PWL source through a kit buffer on vlogic. RWL14, RWL15 and RDL carry this column's share of the
* macro's lines only, its own extracted gates and wire, each driven by an sg13g2_buf_1, the kit's smallest: still
* four (P) to eight (N) times a 17th of the decoder's line driver (P 4.6 / N 1.6 um), so these edges are sharper
* than the macro's and the figure leaves the line's own slew to the whole-macro benches. WBL/WBLB and WWL14/15 write
* through sg13g2_buf_2; the other wordlines are held low. DOUT drives the kit flip-flop D pin's capacitance and 10 fF (qload.inc).
* Sequence: write row 15 = 1 (RBL follows Q: high) and row 14 = 0; read 15 (sets the pair), read 14 (switch: RBL
* falls), read 15 (switch back: RBL rises); RWL and RDL rise and fall together, 3 ns high.
* Raw lines for benches/measure.py colread: '@vdd V'; for read K = 1, 2, 3: '@rwl K t' (RWL 50% rise) and
* '@pair K rbl rblb' (both lines at the end of the read); for the switches K = 2, 3: '@cross K t' (the first
* RBL/RBLB crossing after the read starts, -1 if none).
.param tedge=100p
.csparam v50={vdd/2}
.csparam vdd={vdd}
.include supply.inc
Vsrc vsrc 0 pwl(0 0 0.2n 0 3.2n {vdd})
Vlogic VLOGIC 0 pwl(0 0 0.2n 0 3.2n {vlogic})
Xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWL14 WWL15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL14 RWL15 WBL WBLB RDL DOUT VDD 0
+ column
* writes: data set 1 ns before each write wordline, which is high for 1.5 ns
Vs_wbl s_wbl 0 pwl(0 0 4n 0 {4n+tedge} {vlogic} 7n {vlogic} {7n+tedge} 0)
Xb_wbl WBL s_wbl VLOGIC 0 sg13g2_buf_2
Vs_wblb s_wblb 0 pwl(0 0 7n 0 {7n+tedge} {vlogic})
Xb_wblb WBLB s_wblb VLOGIC 0 sg13g2_buf_2
Vs_wwl15 s_wwl15 0 pwl(0 0 5n 0 {5n+tedge} {vlogic} 6.5n {vlogic} {6.5n+tedge} 0)
Xb_wwl15 WWL15 s_wwl15 VLOGIC 0 sg13g2_buf_2
Vs_wwl14 s_wwl14 0 pwl(0 0 8n 0 {8n+tedge} {vlogic} 9.5n {vlogic} {9.5n+tedge} 0)
Xb_wwl14 WWL14 s_wwl14 VLOGIC 0 sg13g2_buf_2
* reads: row 15 at 11 ns, row 14 at 16 ns, row 15 at 21 ns; RDL with every read
Vs_rwl15 s_rwl15 0 pwl(0 0 11n 0 {11n+tedge} {vlogic} 14n {vlogic} {14n+tedge} 0 21n 0 {21n+tedge} {vlogic}
+ 24n {vlogic} {24n+tedge} 0)
Xb_rwl15 RWL15 s_rwl15 VLOGIC 0 sg13g2_buf_1
Vs_rwl14 s_rwl14 0 pwl(0 0 16n 0 {16n+tedge} {vlogic} 19n {vlogic} {19n+tedge} 0)
Xb_rwl14 RWL14 s_rwl14 VLOGIC 0 sg13g2_buf_1
Vs_rdl s_rdl 0 pwl(0 0 11n 0 {11n+tedge} {vlogic} 14n {vlogic} {14n+tedge} 0 16n 0 {16n+tedge} {vlogic}
+ 19n {vlogic} {19n+tedge} 0 21n 0 {21n+tedge} {vlogic} 24n {vlogic} {24n+tedge} 0)
Xb_rdl RDL s_rdl VLOGIC 0 sg13g2_buf_1
* DOUT: the kit flip-flop's D pin (1.83 fF, as in benches/qload.inc) and 10 fF of wire
Cq DOUT 0 11.83f
.control
save v(rwl14) v(rwl15) v(rdl) v(xcol.rbl) v(xcol.rblb) v(dout)
tran 10p 25n uic
echo "@vdd $&vdd"
let trw = -1
meas tran trw when v(rwl15)=$&v50 rise=1 from=11n
echo "@rwl 1 $&trw"
let trw = -1
meas tran trw when v(rwl14)=$&v50 rise=1 from=16n
echo "@rwl 2 $&trw"
let tc = -1
meas tran tc when v(xcol.rbl)=v(xcol.rblb) cross=1 from=16n
echo "@cross 2 $&tc"
let trw = -1
meas tran trw when v(rwl15)=$&v50 rise=1 from=21n
echo "@rwl 3 $&trw"
let tc = -1
meas tran tc when v(xcol.rbl)=v(xcol.rblb) cross=1 from=21n
echo "@cross 3 $&tc"
foreach k 1 2 3
  let te = 9n + 5n*$k
  let vb = -100
  let vbb = -100
  meas tran vb find v(xcol.rbl) at=$&te
  meas tran vbb find v(xcol.rblb) at=$&te
  echo "@pair $k $&vb $&vbb"
end
rusage tranpoints traniter
.endc
.end
