* standby_high: the body of the standby decks (benches/standby_read.sp, standby_desel.sp, standby_write.sp,
* standby_low.sp), run outside CI by `make standby-high` (design review R19, R25). Rows 0..14 hold one word and
* row 15 its inverse (the leakage bench's adverse pattern); row 0 is read, then row 15; the deck's sequence
* (benches/gen_stimulus.py, seq_standby) ends in its state at cycle kst, a deck parameter: the clock stopped high
* after the read of row 15, after a cycle with RE and WE low, or after a write of row 15, or stopped low after the
* read. The macro idles 50 us in that state. The mean current into the macro's VDD pin over the idle's last 10 us is
* printed, and each block's share of it (the five supply ammeters of benches/leakage.sp), every read bitline pair (16 columns and the replica) 1 ns before its end, and READ's 50% rises and fall
* from cycle kst's clock rise (one pulse in a read, none else).
* No shunt resistors: the transient starts from the zero state (uic), so every figure is the circuit's own current.
* Raw lines for benches/measure.py standby_STATE.
.include cycle.inc
* reltol 1e-4: at ff_hot the transient stopped 2.08 ns into the power-up ramp with reltol 1e-3, 'timestep too small'
* at node vs, under KLU and Sparse alike, as benches/leakage.sp does on this tree (doc/design_notes.md)
.option reltol=1e-4
.param tidle=50u
.csparam tper={tper}
.csparam thi={thi}
.csparam t0={t0}
.csparam tidle={tidle}
.csparam kst={kst}
.csparam vdd={vdd}
.csparam v50={vdd/2}
.include supply.inc
* breakpoints every 100 ps through power-up and cycles 0..kst up to 1 ns past cycle kst's 6 ns high phase: the
* steps there stay at 100 ps or less, as in the 100 ps decks; the idle keeps its 10 ns largest step
Vbp1 bp1 0 pulse(0 1 0 100p 100p 0 200p {floor((t0+kst*tper+thi+1n)/200p)})
Rbp1 bp1 0 1e9
* the macro as in benches/dut.inc, each Q on the kit flip-flop's D pin (1.83 fF) and 10 fF, with its blocks' supplies
* split for the ammeters, as in benches/leakage.sp
.include ../cells/linebuffer_split.spice
Xdut CLK RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDCOL VDDREP VDDDEC VDDWD VDDTIM 0 linebuffer_split
* the ammeters, numbered as benches/measure_leakage.py's LEAKAGE_BLOCKS: 0 columns, 1 replica, 2 decoder, 3 write
* drivers, 4 timing
Vam0 VDD VDDCOL 0
Vam1 VDD VDDREP 0
Vam2 VDD VDDDEC 0
Vam3 VDD VDDWD 0
Vam4 VDD VDDTIM 0
.include qload.inc
.control
save i(vsrc) i(vam0) i(vam1) i(vam2) i(vam3) i(vam4) v(xdut.read) v(xdut.xrep.rbl) v(xdut.xrep.rblb)
+ v(xdut.xcol0.rbl) v(xdut.xcol1.rbl) v(xdut.xcol2.rbl) v(xdut.xcol3.rbl) v(xdut.xcol4.rbl) v(xdut.xcol5.rbl)
+ v(xdut.xcol6.rbl) v(xdut.xcol7.rbl) v(xdut.xcol8.rbl) v(xdut.xcol9.rbl) v(xdut.xcol10.rbl) v(xdut.xcol11.rbl)
+ v(xdut.xcol12.rbl) v(xdut.xcol13.rbl) v(xdut.xcol14.rbl) v(xdut.xcol15.rbl)
+ v(xdut.xcol0.rblb) v(xdut.xcol1.rblb) v(xdut.xcol2.rblb) v(xdut.xcol3.rblb) v(xdut.xcol4.rblb) v(xdut.xcol5.rblb)
+ v(xdut.xcol6.rblb) v(xdut.xcol7.rblb) v(xdut.xcol8.rblb) v(xdut.xcol9.rblb) v(xdut.xcol10.rblb) v(xdut.xcol11.rblb)
+ v(xdut.xcol12.rblb) v(xdut.xcol13.rblb) v(xdut.xcol14.rblb) v(xdut.xcol15.rblb)
* the idle ends tidle after cycle kst's rise (tests/test_measure_leakage.py checks the cycle against the sequence)
let ta = t0 + kst*tper
let te = ta + tidle
tran 100p $&te 0 10n uic
echo "@vdd $&vdd"
* the ideal source, rsupply, lsupply and the VDD pin carry one current: the source's, negated
let idd = -i(vsrc)
let t1 = te - 10e-6
let tp = te - 1e-9
let ia = -1
meas tran ia avg idd from=$&t1 to=$&te
echo "@idd $&kst $&ia"
* the split: each block's mean current over the same window (an ammeter's current flows from VDD into the block)
foreach b 0 1 2 3 4
  let ib = -1
  meas tran ib avg i(vam{$b}) from=$&t1 to=$&te
  echo "@split $&kst $b $&ib"
end
let r1 = -1
let r2 = -1
let f1 = -1
meas tran r1 when v(xdut.read)=$&v50 rise=1 from=$&ta to=$&te
meas tran r2 when v(xdut.read)=$&v50 rise=2 from=$&ta to=$&te
meas tran f1 when v(xdut.read)=$&v50 fall=1 from=$&ta to=$&te
echo "@pulse $&kst $&r1 $&r2 $&f1"
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let p1 = -100
  let p2 = -100
  meas tran p1 find v(xdut.xcol{$c}.rbl) at=$&tp
  meas tran p2 find v(xdut.xcol{$c}.rblb) at=$&tp
  echo "@pair $&kst $c $&p1 $&p2"
end
let p1 = -100
let p2 = -100
meas tran p1 find v(xdut.xrep.rbl) at=$&tp
meas tran p2 find v(xdut.xrep.rblb) at=$&tp
echo "@pair $&kst 16 $&p1 $&p2"
rusage tranpoints traniter
.endc
