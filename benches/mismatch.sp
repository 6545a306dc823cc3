* mismatch: the switch read of one loaded column, both directions, with mismatch in every device.
* benches/onecol.inc: timing, the decoder's lines for rows 14 and 15, the replica and one column with a wdriver.
* Row 15 holds 1 and row 14 holds 0: read 15 (sets the pair), 14 (switch, Q falls), 15 (switch, Q rises).
* The other 15 columns are stood in for on the accessed lines by equal gate loads; wire loads as in the top.
* Raw lines for benches/measure.py mismatch: Q 3.5 ns after each rise; RWL 50%, bitline crossing, RDL 50% fall,
* the rising line's 0.9 VDD time and its level at RDL's fall; READB just before each fall; the replica's lines
* and DONE just before each rise; every cell's Q before and after the reads (flips).
.param tper=10n thi=5n th=1n tedge=100p t0=6n tsample=3.5n
.csparam tper={tper}
.csparam thi={thi}
.csparam t0={t0}
.csparam tsample={tsample}
.csparam vdd={vdd}
.csparam v50={vdd/2}
.csparam v90={0.9*vdd}
.include supply.inc
.include stim/mismatch.inc
.include onecol.inc
.control
save v(clk) v(q) v(readb) v(rdl) v(rwl14) v(rwl15) v(xcol.rbl) v(xcol.rblb) v(xrep.rbl) v(xrep.rblb) v(xtim.done)
+ v(xcol.xc0.q) v(xcol.xc1.q) v(xcol.xc2.q) v(xcol.xc3.q) v(xcol.xc4.q) v(xcol.xc5.q) v(xcol.xc6.q) v(xcol.xc7.q)
+ v(xcol.xc8.q) v(xcol.xc9.q) v(xcol.xc10.q) v(xcol.xc11.q) v(xcol.xc12.q) v(xcol.xc13.q) v(xcol.xc14.q) v(xcol.xc15.q)
let tstop = t0 + ncycles*tper
tran 100p $&tstop uic
echo "@vdd $&vdd"
* reads in cycles 3 (row 15), 4 (row 14, Q falls: RBLB rises) and 5 (row 15, Q rises: RBL rises)
foreach k 3 4 5
  let ta = t0 + $k*tper
  let ts = ta + tsample
  let tf = ta + thi - 50e-12
  let tr = ta - 20e-12
  let vq = -100
  meas tran vq find v(q) at=$&ts
  echo "@q $k $&vq"
  let trw = -1
  if $k = 4
    meas tran trw when v(rwl14)=$&v50 rise=1 from=$&ta
  else
    meas tran trw when v(rwl15)=$&v50 rise=1 from=$&ta
  end
  echo "@rwl $k $&trw"
  let tc = -1
  meas tran tc when v(xcol.rbl)=v(xcol.rblb) cross=1 from=$&ta
  echo "@cross $k $&tc"
  let tdf = -1
  meas tran tdf when v(rdl)=$&v50 fall=1 from=$&ta
  echo "@rdlfall $k $&tdf"
  let t90 = -1
  let vrl = -100
  if $k = 4
    meas tran t90 when v(xcol.rblb)=$&v90 rise=1 from=$&ta
    meas tran vrl find v(xcol.rblb) at=$&tdf
  else
    meas tran t90 when v(xcol.rbl)=$&v90 rise=1 from=$&ta
    meas tran vrl find v(xcol.rbl) at=$&tdf
  end
  echo "@rise90 $k $&t90"
  echo "@rlrdl $k $&vrl"
  let vrb = -100
  meas tran vrb find v(readb) at=$&tf
  echo "@readb $k $&vrb"
  let r1 = -100
  let r2 = -100
  let r3 = -100
  meas tran r1 find v(xrep.rbl) at=$&tr
  meas tran r2 find v(xrep.rblb) at=$&tr
  meas tran r3 find v(xtim.done) at=$&tr
  echo "@rep $k $&r1 $&r2 $&r3"
end
let tb = t0 + 3*tper - 50e-12
let te = tstop - 50e-12
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c1 = -100
  let c2 = -100
  meas tran c1 find v(xcol.xc{$r}.q) at=$&tb
  meas tran c2 find v(xcol.xc{$r}.q) at=$&te
  echo "@cell $r $&c1 $&c2"
end
.endc
.end
