* bounce: clock to Q of the access pattern without, then with, a bounce_v supply step of bounce_edge edges on the
* bench's ideal source, which reaches the macro through rsupply and lsupply (benches/stim/bounce.inc).
* Rows 15 and 14 hold opposite words; after the access pattern's writes and a read of 15, each of six cases reads
* 14 and 15, two switch reads that each get a step that starts at the clock edge, at RWL 50% or mid-fight (halfway from RWL 50% to
* the far column's bitline crossing), placed from the unbounced run, down or up, and ends at the clock's fall.
* Raw lines for benches/measure.py bounce: the unbounced run up to cycle 7 (clock and Q crossings of its switches
* in cycles 5 and 6), then the bounced run: clock and Q crossings in every switch read, and every Q and VDD itself
* 3.5 ns after each rise (a Q is judged against the supply it has then, which a step up raises to 1.32 V).
.include cycle.inc
.param tsample=3.5n
.param bon=0 o1f=0 o2f=0 o3f=0 o1r=0 o2r=0 o3r=0
.csparam tper={tper}
.csparam t0={t0}
.csparam tsample={tsample}
.csparam vdd={vdd}
.csparam v50={vdd/2}
.include supply.inc
.include stim/bounce.inc
.include dut.inc
.control
save v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.rwl14) v(xdut.rwl15) v(xdut.xcol15.rbl) v(xdut.xcol15.rblb)
echo "@vdd $&vdd"
* the unbounced run: the access pattern's switches (cycles 5 and 6) place the steps
let tu = t0 + 7*tper
tran 100p $&tu uic
foreach k 5 6
  let ta = t0 + $k*tper - 0.2e-9
  let te = t0 + ($k + 1)*tper
  let tc = -1
  meas tran tc when v(clk)=$&v50 rise=1 from=$&ta
  echo "@uclk $k $&tc"
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tq = -1
    meas tran tq when v(q$b)=$&v50 cross=1 from=$&tc to=$&te
    echo "@uqx $k $b $&tq"
  end
  let tw = -1
  let tx = -1
  if $k = 5
    meas tran tw when v(xdut.rwl14)=$&v50 rise=1 from=$&tc
  else
    meas tran tw when v(xdut.rwl15)=$&v50 rise=1 from=$&tc
  end
  meas tran tx when v(xdut.xcol15.rbl)=v(xdut.xcol15.rblb) cross=1 from=$&tw
  let base = t0 + $k*tper
  if $k = 5
    let o1f = tc - base
    let o2f = tw - base
    let o3f = (tw + tx)/2 - base
  else
    let o1r = tc - base
    let o2r = tw - base
    let o3r = (tw + tx)/2 - base
  end
end
echo "@offsets $&o1f $&o2f $&o3f $&o1r $&o2r $&o3r"
rusage tranpoints traniter
* the bounced run: every case's steps in one run
alterparam bon = 1
alterparam o1f = $&o1f
alterparam o2f = $&o2f
alterparam o3f = $&o3f
alterparam o1r = $&o1r
alterparam o2r = $&o2r
alterparam o3r = $&o3r
reset
let tstop = t0 + ncycles*tper
tran 100p $&tstop uic
let k = 3
while k < ncycles
  let ta = t0 + k*tper - 0.2e-9
  let te = t0 + (k + 1)*tper
  let tc = -1
  meas tran tc when v(clk)=$&v50 rise=1 from=$&ta
  echo "@bclk $&k $&tc"
  let ts = tc + tsample
  let vs = -100
  meas tran vs find v(vdd) at=$&ts
  echo "@bv $&k $&vs"
* every read from cycle 5 on is a switch; the hold read before it has no crossing to measure
  let sw = (k >= 5)
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if sw > 0
      let tq = -1
      meas tran tq when v(q$b)=$&v50 cross=1 from=$&tc to=$&te
      echo "@bqx $&k $b $&tq"
    end
    let vq = -100
    meas tran vq find v(q$b) at=$&ts
    echo "@bq $&k $b $&vq"
  end
  let k = k + 1
end
rusage tranpoints traniter
.endc
.end
