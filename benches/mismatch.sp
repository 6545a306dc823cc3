* mismatch: the switch read of one loaded column, both directions, with mismatch in every device.
* benches/onecol.inc: timing, the decoder's lines for rows 14 and 15, the replica and one column with a wdriver.
* Row 15 gets 1 and row 14 gets 0 in cycles 0 and 1: read 15 (sets the pair), 14 (switch, Q falls), 15 (switch, Q
* rises) in cycles 2, 3 and 4. The run ends 1 ns after the last clock's fall: no figure needs the last low phase.
* The other 15 columns are stood in for on the accessed lines by equal gate loads; wire loads as in the top.
* Raw lines for benches/measure.py mismatch: Q 3.5 ns after each rise; RWL 50%, bitline crossing, RDL 50% fall,
* the rising line's 0.9 VDD time and its level at RDL's fall; READ just before each fall, and the clock's 50% rise
* and READ's 50% fall (READ's end); READ's 50% rise and the accessed RWL's and RDL's 50% rise and fall (the decoder's
* path and RDL against RWL: both are single lumped nodes here, so these are the far column's edges); the replica's
* lines and DONE just before each rise; every cell's Q before and after the reads (flips).
.include cycle.inc
.param tsample=3.5n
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
save v(clk) v(q) v(read) v(rdl) v(rwl14) v(rwl15) v(xcol.rbl) v(xcol.rblb) v(xrep.rbl) v(xrep.rblb) v(xtim.done)
+ v(xcol.xc0.q) v(xcol.xc1.q) v(xcol.xc2.q) v(xcol.xc3.q) v(xcol.xc4.q) v(xcol.xc5.q) v(xcol.xc6.q) v(xcol.xc7.q)
+ v(xcol.xc8.q) v(xcol.xc9.q) v(xcol.xc10.q) v(xcol.xc11.q) v(xcol.xc12.q) v(xcol.xc13.q) v(xcol.xc14.q) v(xcol.xc15.q)
let tstop = t0 + (ncycles - 1)*tper + thi + 1e-9
tran 100p $&tstop uic
echo "@vdd $&vdd"
* reads in cycles 2 (row 15), 3 (row 14, Q falls: RBLB rises) and 4 (row 15, Q rises: RBL rises)
foreach k 2 3 4
  let ta = t0 + $k*tper
  let ts = ta + tsample
  let tf = ta + thi - 50e-12
  let tr = ta - 20e-12
  let vq = -100
  meas tran vq find v(q) at=$&ts
  echo "@q $k $&vq"
  let trw = -1
  if $k = 3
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
  if $k = 3
    meas tran t90 when v(xcol.rblb)=$&v90 rise=1 from=$&ta
    meas tran vrl find v(xcol.rblb) at=$&tdf
  else
    meas tran t90 when v(xcol.rbl)=$&v90 rise=1 from=$&ta
    meas tran vrl find v(xcol.rbl) at=$&tdf
  end
  echo "@rise90 $k $&t90"
  echo "@rlrdl $k $&vrl"
  let vrd = -100
  meas tran vrd find v(read) at=$&tf
  echo "@read $k $&vrd"
* READ's end: READ back down through 50% after the clock's 50% rise
  let tck = -1
  let tre = -1
  let tc0 = ta - 0.2e-9
  meas tran tck when v(clk)=$&v50 rise=1 from=$&tc0
  meas tran tre when v(read)=$&v50 fall=1 from=$&tck
  echo "@readend $k $&tck $&tre"
* the decoder's path: READ's 50% rise, the accessed RWL's and RDL's 50% rise and fall
  let tr0 = -1
  let tw1 = -1
  let td1 = -1
  let tw2 = -1
  let td2 = -1
  meas tran tr0 when v(read)=$&v50 rise=1 from=$&tc0
  if $k = 3
    meas tran tw1 when v(rwl14)=$&v50 rise=1 from=$&tc0
    meas tran tw2 when v(rwl14)=$&v50 fall=1 from=$&tc0
  else
    meas tran tw1 when v(rwl15)=$&v50 rise=1 from=$&tc0
    meas tran tw2 when v(rwl15)=$&v50 fall=1 from=$&tc0
  end
  meas tran td1 when v(rdl)=$&v50 rise=1 from=$&tc0
  meas tran td2 when v(rdl)=$&v50 fall=1 from=$&tc0
  echo "@lines $k $&tr0 $&tw1 $&td1 $&tw2 $&td2"
  let r1 = -100
  let r2 = -100
  let r3 = -100
  meas tran r1 find v(xrep.rbl) at=$&tr
  meas tran r2 find v(xrep.rblb) at=$&tr
  meas tran r3 find v(xtim.done) at=$&tr
  echo "@rep $k $&r1 $&r2 $&r3"
end
let tb = t0 + 2*tper - 50e-12
let te = tstop - 50e-12
* every cell's Q typed out by name: signoff rewrites a probe of a drawn cell's inner net only where the name is
* written out in full (xcol.xc3.q becomes xcol.xc3_q on the extracted column)
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc0.q) at=$&tb
meas tran c2 find v(xcol.xc0.q) at=$&te
echo "@cell 0 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc1.q) at=$&tb
meas tran c2 find v(xcol.xc1.q) at=$&te
echo "@cell 1 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc2.q) at=$&tb
meas tran c2 find v(xcol.xc2.q) at=$&te
echo "@cell 2 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc3.q) at=$&tb
meas tran c2 find v(xcol.xc3.q) at=$&te
echo "@cell 3 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc4.q) at=$&tb
meas tran c2 find v(xcol.xc4.q) at=$&te
echo "@cell 4 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc5.q) at=$&tb
meas tran c2 find v(xcol.xc5.q) at=$&te
echo "@cell 5 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc6.q) at=$&tb
meas tran c2 find v(xcol.xc6.q) at=$&te
echo "@cell 6 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc7.q) at=$&tb
meas tran c2 find v(xcol.xc7.q) at=$&te
echo "@cell 7 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc8.q) at=$&tb
meas tran c2 find v(xcol.xc8.q) at=$&te
echo "@cell 8 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc9.q) at=$&tb
meas tran c2 find v(xcol.xc9.q) at=$&te
echo "@cell 9 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc10.q) at=$&tb
meas tran c2 find v(xcol.xc10.q) at=$&te
echo "@cell 10 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc11.q) at=$&tb
meas tran c2 find v(xcol.xc11.q) at=$&te
echo "@cell 11 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc12.q) at=$&tb
meas tran c2 find v(xcol.xc12.q) at=$&te
echo "@cell 12 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc13.q) at=$&tb
meas tran c2 find v(xcol.xc13.q) at=$&te
echo "@cell 13 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc14.q) at=$&tb
meas tran c2 find v(xcol.xc14.q) at=$&te
echo "@cell 14 $&c1 $&c2"
let c1 = -100
let c2 = -100
meas tran c1 find v(xcol.xc15.q) at=$&tb
meas tran c2 find v(xcol.xc15.q) at=$&te
echo "@cell 15 $&c1 $&c2"
rusage tranpoints traniter
.endc
.end
