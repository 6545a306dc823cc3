* segments: where the read's time goes, one loaded column on a static supply (no row: make segments, doc/runs/).
* benches/onecol.inc with the mismatch bench's sequence, no mismatch: row 15 holds 1 and row 14 holds 0; read 15
* (sets the pair), 14 (switch: Q falls, RBLB rises through TP2) and 15 (switch: Q rises, RBL rises through TP1).
* Each switch is cut at the clock's 50% rise, READ's 50% rise, RWL's and RDL's 50% rises, the
* read bitline pair's crossing and Q's 50% crossing. Raw lines for benches/measure.py segments: '@seg K tclk tread
* trwl trdl tcross tq' (seconds; -1 for an edge that never came).
.include cycle.inc
.csparam tper={tper}
.csparam t0={t0}
.csparam v50={vdd/2}
.include supply.inc
.include stim/onecol.inc
.include onecol.inc
.control
save v(clk) v(read) v(rwl14) v(rwl15) v(rdl) v(xcol.rbl) v(xcol.rblb) v(q)
let tstop = t0 + ncycles*tper
tran 100p $&tstop uic
foreach k 4 5
  let ta = t0 + $k*tper - 0.2e-9
  let tc = -1
  let tr = -1
  let tw = -1
  let td = -1
  let tx = -1
  let tq = -1
  meas tran tc when v(clk)=$&v50 rise=1 from=$&ta
  meas tran tr when v(read)=$&v50 rise=1 from=$&tc
  if $k = 4
    meas tran tw when v(rwl14)=$&v50 rise=1 from=$&tc
  else
    meas tran tw when v(rwl15)=$&v50 rise=1 from=$&tc
  end
  meas tran td when v(rdl)=$&v50 rise=1 from=$&tc
  meas tran tx when v(xcol.rbl)=v(xcol.rblb) cross=1 from=$&tw
  meas tran tq when v(q)=$&v50 cross=1 from=$&tc
  echo "@seg $k $&tc $&tr $&tw $&td $&tx $&tq"
end
rusage tranpoints traniter
.endc
.end
