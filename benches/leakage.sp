* leakage: standby current of the whole macro after writes and reads, the clock stopped low.
* Four rows are written and read (checkerboard: every pair switched), then the clock stops; after 50 us of idle
* the mean current into the macro's VDD pin over the last 10 us is the standby current, and every read bitline
* pair (16 columns and the replica) is printed: the keepers must hold them at the rails.
* No shunt resistors: the transient starts from the zero state (uic), so every figure is the circuit's own current.
* Raw lines for benches/measure.py leakage.
.param tper=10n thi=5n th=1n tedge=100p t0=6n tidle=50u
.csparam tper={tper}
.csparam t0={t0}
.csparam tidle={tidle}
.csparam vdd={vdd}
.include supply.inc
.include stim/leakage.inc
.include dut.inc
.control
save i(vsrc) v(xdut.xrep.rbl) v(xdut.xrep.rblb)
+ v(xdut.xcol0.rbl) v(xdut.xcol1.rbl) v(xdut.xcol2.rbl) v(xdut.xcol3.rbl) v(xdut.xcol4.rbl) v(xdut.xcol5.rbl)
+ v(xdut.xcol6.rbl) v(xdut.xcol7.rbl) v(xdut.xcol8.rbl) v(xdut.xcol9.rbl) v(xdut.xcol10.rbl) v(xdut.xcol11.rbl)
+ v(xdut.xcol12.rbl) v(xdut.xcol13.rbl) v(xdut.xcol14.rbl) v(xdut.xcol15.rbl)
+ v(xdut.xcol0.rblb) v(xdut.xcol1.rblb) v(xdut.xcol2.rblb) v(xdut.xcol3.rblb) v(xdut.xcol4.rblb) v(xdut.xcol5.rblb)
+ v(xdut.xcol6.rblb) v(xdut.xcol7.rblb) v(xdut.xcol8.rblb) v(xdut.xcol9.rblb) v(xdut.xcol10.rblb) v(xdut.xcol11.rblb)
+ v(xdut.xcol12.rblb) v(xdut.xcol13.rblb) v(xdut.xcol14.rblb) v(xdut.xcol15.rblb)
* the stimulus stops the clock after its last cycle
let tstop = t0 + ncycles*tper + tidle
let t1 = tstop - 10e-6
tran 100p $&tstop 0 10n uic
echo "@vdd $&vdd"
let ia = -1
* the ideal source, rsupply, lsupply and the VDD pin carry one current: the source's, negated
let idd = -i(vsrc)
meas tran ia avg idd from=$&t1 to=$&tstop
echo "@idd $&ia"
let te = tstop - 1e-9
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let p1 = -100
  let p2 = -100
  meas tran p1 find v(xdut.xcol{$c}.rbl) at=$&te
  meas tran p2 find v(xdut.xcol{$c}.rblb) at=$&te
  echo "@pair $c $&p1 $&p2"
end
let p1 = -100
let p2 = -100
meas tran p1 find v(xdut.xrep.rbl) at=$&te
meas tran p2 find v(xdut.xrep.rblb) at=$&te
echo "@pair 16 $&p1 $&p2"
.endc
.end
