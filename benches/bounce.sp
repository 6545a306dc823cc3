* bounce: clock to Q of the access pattern without, then with, a bounce_v supply step of bounce_edge edges on the
* bench's ideal source, which reaches the macro through rsupply and lsupply (benches/stim/bounce.inc), in one run.
* Rows 15 and 14 hold opposite words. The unbounced part is the access pattern (R5): read 15, 15 (hold: full rails),
* 14 (switch: Q falls where row 15 holds 1), 14 (hold), 15 (switch: Q rises); its worst switch is read_access's figure.
* Then each of six cases reads 14 and 15, two switch reads that each get a step that starts at the clock edge, at
* RWL 50% or mid-fight (halfway from RWL 50% to the far column's bitline crossing), placed from the unbounced run,
* down or up, and ends at the clock's fall. Each Q drives the kit flip-flop D pin's capacitance and 10 fF (dut.inc).
* Raw lines for benches/measure.py bounce: the unbounced part (clock and Q crossings of its two switches, and every
* column's read bitline pair at their clock edges: its distance from the rails), then from cycle 3 on: clock and Q
* crossings in every case's switch reads, and every Q and VDD itself 3.5 ns after each rise (a Q is judged against
* the supply it has then, which a step up raises to 1.32 V); in every read, the clock's fall and READ's, RWL's and
* RDL's falls (the read's end against the clock's fall).
.include cycle.inc
.param tsample=3.5n
.csparam tper={tper}
.csparam t0={t0}
.csparam tsample={tsample}
.csparam vdd={vdd}
.csparam v50={vdd/2}
.csparam thi={thi}
.csparam bounce_v={bounce_v}
.csparam bounce_edge={bounce_edge}
.include supply.inc
.include stim/bounce.inc
.include dut.inc
.control
save v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.rwl14) v(xdut.rwl15) v(xdut.read) v(xdut.rdl)
+ v(xdut.xcol0.rbl) v(xdut.xcol0.rblb) v(xdut.xcol1.rbl) v(xdut.xcol1.rblb) v(xdut.xcol2.rbl) v(xdut.xcol2.rblb)
+ v(xdut.xcol3.rbl) v(xdut.xcol3.rblb) v(xdut.xcol4.rbl) v(xdut.xcol4.rblb) v(xdut.xcol5.rbl) v(xdut.xcol5.rblb)
+ v(xdut.xcol6.rbl) v(xdut.xcol6.rblb) v(xdut.xcol7.rbl) v(xdut.xcol7.rblb) v(xdut.xcol8.rbl) v(xdut.xcol8.rblb)
+ v(xdut.xcol9.rbl) v(xdut.xcol9.rblb) v(xdut.xcol10.rbl) v(xdut.xcol10.rblb) v(xdut.xcol11.rbl)
+ v(xdut.xcol11.rblb) v(xdut.xcol12.rbl) v(xdut.xcol12.rblb) v(xdut.xcol13.rbl) v(xdut.xcol13.rblb)
+ v(xdut.xcol14.rbl) v(xdut.xcol14.rblb) v(xdut.xcol15.rbl) v(xdut.xcol15.rblb)
echo "@vdd $&vdd"
* the supply's value, kept apart from the node vector v(vdd) that the run will name vdd
let vnom = vdd
* one run: the access pattern (cycles 0 to 7) unbounced, a stop in cycle 7's low phase, where its switches (cycles 5
* and 7) place the steps of the cases that follow, then the same run resumed with the steps in VDD's source
let tu = t0 + 8*tper - 1.5e-9
let tstop = t0 + ncycles*tper
stop when time > $&tu
tran 100p $&tstop uic
foreach k 5 7
  let ta = t0 + $k*tper - 0.2e-9
  let te = t0 + $k*tper + thi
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
* VDD's source from here on: the power-up ramp (as benches/stim/bounce.inc types it) and, in case c's two switch
* reads (cycles 6 + 2c and 7 + 2c), a step of pol * bounce_v with bounce_edge edges from the offset of its position
* (clock edge, RWL 50%, mid-fight: cases 1-2, 3-4, 5-6; down in odd cases, up in even ones) to the clock's fall.
* The source's corner at cycle 8's start (benches/stim/bounce.inc) is its breakpoint pending at the stop: reached,
* it sets the next corner's breakpoint from the altered list, so every step's corners get theirs.
let vr = 0.2e-9
let ve = 3.2e-9
let vs8 = t0 + 8*tper
set pl = ( 0 0 $&vr 0 $&ve $&vnom $&vs8 $&vnom )
let c = 1
while c <= 6
  let pos = floor((c + 1)/2)
  let pol = 2*(c - 2*floor(c/2)) - 1
  let pol = -pol
  let lv = vnom + pol*bounce_v
  let j = 0
  while j < 2
    let k = 6 + 2*c + j
    let off = o1f
    if pos = 1
      if j = 1
        let off = o1r
      end
    end
    if pos = 2
      let off = o2f
      if j = 1
        let off = o2r
      end
    end
    if pos = 3
      let off = o3f
      if j = 1
        let off = o3r
      end
    end
    let s1 = t0 + k*tper + off
    let s2 = s1 + bounce_edge
    let s3 = t0 + k*tper + thi
    let s4 = s3 + bounce_edge
    set pl = ( $pl $&s1 $&vnom $&s2 $&lv $&s3 $&lv $&s4 $&vnom )
    let j = j + 1
  end
  let c = c + 1
end
alter @vsrc[pwl] = [ $pl ]
delete all
resume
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
* the read's end against the clock's fall (R35): the clock's 50% fall, and READ's, the read row's RWL's and RDL's
* 50% falls after the rise; row 14 is read in cycles 5, 6 and the even cycles from 8 on, row 15 in the others
  let tcf = -1
  let trf = -1
  let twf = -1
  let tdf = -1
  let r14 = (k eq 5) | (k eq 6) | ((k ge 8) & (k - 2*floor(k/2) eq 0))
  meas tran tcf when v(clk)=$&v50 fall=1 from=$&tc to=$&te
  meas tran trf when v(xdut.read)=$&v50 fall=1 from=$&tc to=$&te
  if r14 > 0
    meas tran twf when v(xdut.rwl14)=$&v50 fall=1 from=$&tc to=$&te
  else
    meas tran twf when v(xdut.rwl15)=$&v50 fall=1 from=$&tc to=$&te
  end
  meas tran tdf when v(xdut.rdl)=$&v50 fall=1 from=$&tc to=$&te
  echo "@bend $&k $&r14 $&tcf $&trf $&twf $&tdf"
* the bounce cases' reads (cycle 8 on) are switches; the access pattern's switches are measured above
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
