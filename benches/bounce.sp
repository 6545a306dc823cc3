* bounce: clock to Q of the access pattern without, then with, a bounce_v supply step of bounce_edge edges on the
* bench's ideal source, which reaches the macro through rsupply and lsupply (benches/stim/bounce.inc).
* Rows 15 and 14 hold opposite words. The unbounced run is the access pattern (R5): read 15, 15 (hold: full rails),
* 14 (switch: Q falls where row 15 holds 1), 14 (hold), 15 (switch: Q rises); its worst switch is read_access's figure.
* Then each of six cases reads 14 and 15, two switch reads that each get a step that starts at the clock edge, at
* RWL 50% or mid-fight (halfway from RWL 50% to the far column's bitline crossing), placed from the unbounced run,
* down or up, and ends at the clock's fall. Each Q drives the kit flip-flop D pin's capacitance and 10 fF (dut.inc).
* Raw lines for benches/measure.py bounce: the unbounced run (clock and Q crossings of its two switches, and every
* column's read bitline pair at their clock edges: its distance from the rails), then the bounced run: clock and Q
* crossings in every case's switch reads, and every Q and VDD itself 3.5 ns after each rise (a Q is judged against
* the supply it has then, which a step up raises to 1.32 V).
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
+ v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.xcol0.rbl) v(xdut.xcol0.rblb) v(xdut.xcol1.rbl) v(xdut.xcol1.rblb) v(xdut.xcol2.rbl) v(xdut.xcol2.rblb)
+ v(xdut.xcol3.rbl) v(xdut.xcol3.rblb) v(xdut.xcol4.rbl) v(xdut.xcol4.rblb) v(xdut.xcol5.rbl) v(xdut.xcol5.rblb)
+ v(xdut.xcol6.rbl) v(xdut.xcol6.rblb) v(xdut.xcol7.rbl) v(xdut.xcol7.rblb) v(xdut.xcol8.rbl) v(xdut.xcol8.rblb)
+ v(xdut.xcol9.rbl) v(xdut.xcol9.rblb) v(xdut.xcol10.rbl) v(xdut.xcol10.rblb) v(xdut.xcol11.rbl)
+ v(xdut.xcol11.rblb) v(xdut.xcol12.rbl) v(xdut.xcol12.rblb) v(xdut.xcol13.rbl) v(xdut.xcol13.rblb)
+ v(xdut.xcol14.rbl) v(xdut.xcol14.rblb) v(xdut.xcol15.rbl) v(xdut.xcol15.rblb)
echo "@vdd $&vdd"
* the unbounced run: the access pattern (cycles 0 to 7); its switches (cycles 5 and 7) place the steps
let tu = t0 + 8*tper
tran 100p $&tu uic
foreach k 5 7
  let ta = t0 + $k*tper - 0.2e-9
  let te = t0 + ($k + 1)*tper
  let tc = -1
  meas tran tc when v(clk)=$&v50 rise=1 from=$&ta
  echo "@uclk $k $&tc"
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tq = -1
    meas tran tq when v(q$b)=$&v50 cross=1 from=$&tc to=$&te
    echo "@uqx $k $b $&tq"
    let p1 = -100
    let p2 = -100
    meas tran p1 find v(xdut.xcol{$b}.rbl) at=$&tc
    meas tran p2 find v(xdut.xcol{$b}.rblb) at=$&tc
    echo "@upair $k $b $&p1 $&p2"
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
* the bounce cases' reads (cycle 8 on) are switches; the access pattern's cycles are measured in the unbounced run
  let sw = (k >= 8)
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
