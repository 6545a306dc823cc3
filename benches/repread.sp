* repread: the drawn replica alone, three self-timed reads: read wordline 50% rise to DET 50% rise, the worst of three.
* signoff/replica.toml simulates the replica's extracted netlist (wiring capacitance from the drawing).
* VDD from an ideal source ramped from 0 V through the bench supply network (supply.inc); every other line from a
* 100 ps PWL source through a kit buffer on vlogic. RWL14, RWL15 and RDL carry the replica's share of the macro's
* lines only, its own extracted gates and wire, each driven by an sg13g2_buf_1, the kit's smallest (as in colread:
* sharper edges than the macro's, whose line slew the whole-macro benches keep); RSTR through an sg13g2_buf_1 too.
* The other wordlines are held low. DET drives what it drives in the macro: the DONE latch's NOR2 input in the
* timing block (its DET NMOS 1.5 um and PMOS 1.0 um, typed below as that device pair) and its wire from the replica
* to the timing block, typed as 17.34 fF as in the benches of the whole macro.
* Sequence: RSTR high from power-up (reset: RBLB low, RBL high, DET low); then each read: RSTR falls, 1 ns later RWL
* and RDL rise together and stay high 4 ns, past DET; then RSTR resets the replica again for 3 ns. Reads on row 15,
* row 14, row 15.
.param tedge=100p
.csparam v50={vdd/2}
.include supply.inc
Vsrc vsrc 0 pwl(0 0 0.2n 0 3.2n {vdd})
Vlogic VLOGIC 0 pwl(0 0 0.2n 0 3.2n {vlogic})
Xrep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL14 RWL15 RDL RSTR DET VDD 0 replica
* reset until 6 ns, and between reads from 11.5 to 14.5 ns and from 20 to 23 ns
Vs_rstr s_rstr 0 pwl(0 {vlogic} 6n {vlogic} {6n+tedge} 0 11.5n 0 {11.5n+tedge} {vlogic} 14.5n {vlogic}
+ {14.5n+tedge} 0 20n 0 {20n+tedge} {vlogic} 23n {vlogic} {23n+tedge} 0)
Xb_rstr RSTR s_rstr VLOGIC 0 sg13g2_buf_1
* reads: row 15 at 7 ns, row 14 at 15.5 ns, row 15 at 24 ns, each 4 ns; RDL with every read
Vs_rwl15 s_rwl15 0 pwl(0 0 7n 0 {7n+tedge} {vlogic} 11n {vlogic} {11n+tedge} 0 24n 0 {24n+tedge} {vlogic}
+ 28n {vlogic} {28n+tedge} 0)
Xb_rwl15 RWL15 s_rwl15 VLOGIC 0 sg13g2_buf_1
Vs_rwl14 s_rwl14 0 pwl(0 0 15.5n 0 {15.5n+tedge} {vlogic} 19.5n {vlogic} {19.5n+tedge} 0)
Xb_rwl14 RWL14 s_rwl14 VLOGIC 0 sg13g2_buf_1
Vs_rdl s_rdl 0 pwl(0 0 7n 0 {7n+tedge} {vlogic} 11n {vlogic} {11n+tedge} 0 15.5n 0 {15.5n+tedge} {vlogic}
+ 19.5n {vlogic} {19.5n+tedge} 0 24n 0 {24n+tedge} {vlogic} 28n {vlogic} {28n+tedge} 0)
Xb_rdl RDL s_rdl VLOGIC 0 sg13g2_buf_1
* DET's load: the DONE latch NOR2's DET devices (cells/timing.spice XMn7, XMp7; DONE low, so XMp7's source sits at
* VDD) and the DET wire
XMdn x_done DET 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMdp x_done DET VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
Cw_det DET 0 17.34f
.control
save v(rwl14) v(rwl15) v(det)
tran 100p 30n uic
let worst = 0
foreach k 1 2 3
  if $k = 1
    let t0 = 6.5n
  end
  if $k = 2
    let t0 = 15n
  end
  if $k = 3
    let t0 = 23.5n
  end
  let trw = -1
  let tdet = -1
  if $k = 2
    meas tran trw when v(rwl14)=$&v50 rise=1 from=$&t0
  else
    meas tran trw when v(rwl15)=$&v50 rise=1 from=$&t0
  end
  meas tran tdet when v(det)=$&v50 rise=1 from=$&t0
  let vdet0 = -1
  meas tran vdet0 find v(det) at=$&t0
  let d = (tdet - trw)*1e9
  echo "read $k: RWL 50% at $&trw s, DET 50% at $&tdet s, DET before the read $&vdet0 V"
  if d > worst
    let worst = d
  end
  * a read whose DET did not rise from low is no figure: the row fails
  if trw < 0 | tdet < 0 | vdet0 > v50
    let worst = 1e3
  end
end
echo "rwl_to_det_ns = $&worst"
rusage tranpoints traniter
.endc
.end
