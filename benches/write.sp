* write: one loaded column written through its wdriver, the write wordline from the decoder's driver (benches/onecol.inc:
* timing, the decoder's lines for rows 14 and 15, and equal loads for the rest of the macro).
* Row 15 is written 1, then 0 over 1, then 1 over 0.
* Raw lines for benches/measure.py write: WWL15 50% rise and the crossing of the cell's Q and QB, each write.
.include cycle.inc
.csparam tper={tper}
.csparam t0={t0}
.csparam v50={vdd/2}
.include supply.inc
.include stim/write.inc
.include onecol.inc
.control
save v(wwl15) v(xcol.xc15.q) v(xcol.xc15.qb)
let tstop = t0 + ncycles*tper
tran 100p $&tstop uic
foreach k 2 3
  let ta = t0 + $k*tper
  let tw = -1
  let tx = -1
  meas tran tw when v(wwl15)=$&v50 rise=1 from=$&ta
  meas tran tx when v(xcol.xc15.q)=v(xcol.xc15.qb) cross=1 from=$&ta
  echo "@wwl $k $&tw"
  echo "@flip $k $&tx"
end
rusage tranpoints traniter
.endc
.end
