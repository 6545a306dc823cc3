* access.inc: the access pattern's deck without the macro and its loads, included by benches/access.sp (Q loaded
* by capacitances, benches/dut.inc) and benches/access_ff.sp (Q loaded by kit flip-flops, benches/dut_ff.inc).
.include cycle.inc
.csparam tper={tper}
.csparam t0={t0}
.csparam vdd={vdd}
.csparam v50={vdd/2}
.include supply.inc
.include stim/access.inc
.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xcol0.rbl) v(xdut.xcol1.rbl) v(xdut.xcol2.rbl) v(xdut.xcol3.rbl) v(xdut.xcol4.rbl) v(xdut.xcol5.rbl)
+ v(xdut.xcol6.rbl) v(xdut.xcol7.rbl) v(xdut.xcol8.rbl) v(xdut.xcol9.rbl) v(xdut.xcol10.rbl) v(xdut.xcol11.rbl)
+ v(xdut.xcol12.rbl) v(xdut.xcol13.rbl) v(xdut.xcol14.rbl) v(xdut.xcol15.rbl)
+ v(xdut.xcol0.rblb) v(xdut.xcol1.rblb) v(xdut.xcol2.rblb) v(xdut.xcol3.rblb) v(xdut.xcol4.rblb) v(xdut.xcol5.rblb)
+ v(xdut.xcol6.rblb) v(xdut.xcol7.rblb) v(xdut.xcol8.rblb) v(xdut.xcol9.rblb) v(xdut.xcol10.rblb) v(xdut.xcol11.rblb)
+ v(xdut.xcol12.rblb) v(xdut.xcol13.rblb) v(xdut.xcol14.rblb) v(xdut.xcol15.rblb)
let tstop = t0 + ncycles*tper
tran 100p $&tstop uic
echo "@vdd $&vdd"
foreach k 6 8
  let ta = t0 + $k*tper - 0.2e-9
  let te = t0 + ($k + 1)*tper
  let tc = -1
  meas tran tc when v(clk)=$&v50 rise=1 from=$&ta
  echo "@clk $k $&tc"
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tq = -1
    meas tran tq when v(q$b)=$&v50 cross=1 from=$&tc to=$&te
    echo "@qx $k $b $&tq"
    let p1 = -100
    let p2 = -100
    meas tran p1 find v(xdut.xcol{$b}.rbl) at=$&tc
    meas tran p2 find v(xdut.xcol{$b}.rblb) at=$&tc
    echo "@pair $k $b $&p1 $&p2"
  end
end
rusage tranpoints traniter
.endc
