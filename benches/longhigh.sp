* longhigh: the self-timed read in a 50 us high phase (R4): one READ pulse a cycle, DONE held, Q kept.
* benches/onecol.inc: timing, the decoder's lines for rows 14 and 15, the replica and one column with a wdriver.
* Every high phase is 50 us (low phases 5 ns): row 15 holds 1, row 14 holds 0; read 15, then 14 (switch, Q falls).
* In each read: READ's 50% rises and its 50% fall after the clock; over the rest of the high phase (from 1 ns after
* READ's fall to the clock's fall) the highest READ, the lowest DONE, and Q's extremes; Q 3.5 ns after the clock.
* Raw lines for benches/measure.py longhigh.
.param thi=50u tper={thi+5n} th=1n tedge=100p t0=6n tsample=3.5n
.csparam tper={tper}
.csparam thi={thi}
.csparam t0={t0}
.csparam tsample={tsample}
.csparam vdd={vdd}
.csparam v50={vdd/2}
.include supply.inc
* breakpoints every 100 ps to the first clock edge: with the idle's 10 ns largest step, they keep the step
* at 100 ps or less through power-up, where the bitcells snap out of balance (as the 100 ps decks do)
Vbp bp 0 pwl(0.0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1.0n 0 1.1n 0 1.2n 0 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0 2.0n 0 2.1n 0 2.2n 0 2.3n 0 2.4n 0 2.5n 0 2.6n 0 2.7n 0 2.8n 0 2.9n 0 3.0n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0 3.6n 0 3.7n 0 3.8n 0 3.9n 0 4.0n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0 4.8n 0 4.9n 0 5.0n 0 5.1n 0 5.2n 0 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0 6.0n 0)
Rbp bp 0 1e9
.include stim/longhigh.inc
.include onecol.inc
.control
save v(clk) v(q) v(read) v(xtim.done)
let tstop = t0 + ncycles*tper
tran 100p $&tstop 0 10n uic
echo "@vdd $&vdd"
* reads in cycles 3 (row 15) and 4 (row 14, Q falls)
foreach k 3 4
  let ta = t0 + $k*tper
  let tf = ta + thi
  let ts = ta + tsample
  let f1 = -1
  let f2 = -1
  let r1 = -1
  meas tran f1 when v(read)=$&v50 rise=1 from=$&ta to=$&tf
  meas tran f2 when v(read)=$&v50 rise=2 from=$&ta to=$&tf
  meas tran r1 when v(read)=$&v50 fall=1 from=$&ta to=$&tf
  echo "@pulse $k $&f1 $&f2 $&r1"
  let tw = ta + tsample
  if r1 > 0
    let tw = r1 + 1e-9
  end
  let tz = tf - 50e-12
  let rdmax = -100
  let dnmin = -100
  let qmin = -100
  let qmax = -100
  meas tran rdmax max v(read) from=$&tw to=$&tz
  meas tran dnmin min v(xtim.done) from=$&tw to=$&tz
  meas tran qmin min v(q) from=$&tw to=$&tz
  meas tran qmax max v(q) from=$&tw to=$&tz
  echo "@hold $k $&rdmax $&dnmin $&qmin $&qmax"
  let vq = -100
  meas tran vq find v(q) at=$&ts
  echo "@q $k $&vq"
end
rusage tranpoints traniter
.endc
.end
