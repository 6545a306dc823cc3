* leakage: standby current of the whole macro, the clock stopped low, after each of two idle patterns (R2).
* Checkerboard: all 16 rows written, rows 0 and 15 read, then 50 us idle. Adverse: rows 0..14 then hold one word
* and row 15 its inverse, row 15 read last, then 50 us idle (benches/gen_stimulus.py, seq_leakage). After each
* idle the mean current into the macro's VDD pin over its last 10 us is printed, and every read bitline pair
* (16 columns and the replica) 1 ns before its end: the keepers must hold them at the rails.
* No shunt resistors: the transient starts from the zero state (uic), so every figure is the circuit's own current.
* The macro is cells/linebuffer_split.spice, the top with each block on its own supply pin; the bench joins the pins
* to VDD through 0 V sources, its ammeters (never in the product netlist), and prints each block's mean current
* over the same window: the split (the sixteen columns, the replica, the decoder, the write drivers, the timing).
* Raw lines for benches/measure.py leakage (the worse pattern is the standby figure; the split must sum to it).
.include cycle.inc
.param tidle=50u
.csparam tper={tper}
.csparam thi={thi}
.csparam t0={t0}
.csparam tidle={tidle}
.csparam vdd={vdd}
.include supply.inc
* breakpoints every 100 ps through both active stretches (power-up and cycles 0..18; cycles 20..28): the
* steps there stay at 100 ps or less, as in the 100 ps decks, where the bitcells snap out of balance at power-up
* and the replica's Schmitt stage snaps in each read; the idles take a 200 ns largest step (10 ns took 14,565 time
* points against 5,074 at ff_hot and gave the same standby current: doc/design_notes.md)
Vbp1 bp1 0 pulse(0 1 0 100p 100p 0 200p {floor((t0+19*tper)/200p)})
Rbp1 bp1 0 1e9
Vbp2 bp2 0 pulse(0 1 {t0+19*tper+tidle} 100p 100p 0 200p {floor(10*tper/200p)})
Rbp2 bp2 0 1e9
.include stim/leakage.inc
* the macro as in benches/dut.inc, each Q on the kit flip-flop's D pin (1.83 fF) and 10 fF, with its blocks' supplies
* split for the ammeters
.include ../cells/linebuffer_split.spice
Xdut CLK RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDCOL VDDREP VDDDEC VDDWD VDDTIM 0 linebuffer_split
* the ammeters, numbered as benches/measure.py's LEAKAGE_BLOCKS: 0 columns, 1 replica, 2 decoder, 3 write drivers,
* 4 timing
Vam0 VDD VDDCOL 0
Vam1 VDD VDDREP 0
Vam2 VDD VDDDEC 0
Vam3 VDD VDDWD 0
Vam4 VDD VDDTIM 0
.include qload.inc
.control
save i(vsrc) i(vam0) i(vam1) i(vam2) i(vam3) i(vam4) v(xdut.xrep.rbl) v(xdut.xrep.rblb)
+ v(xdut.xcol0.rbl) v(xdut.xcol1.rbl) v(xdut.xcol2.rbl) v(xdut.xcol3.rbl) v(xdut.xcol4.rbl) v(xdut.xcol5.rbl)
+ v(xdut.xcol6.rbl) v(xdut.xcol7.rbl) v(xdut.xcol8.rbl) v(xdut.xcol9.rbl) v(xdut.xcol10.rbl) v(xdut.xcol11.rbl)
+ v(xdut.xcol12.rbl) v(xdut.xcol13.rbl) v(xdut.xcol14.rbl) v(xdut.xcol15.rbl)
+ v(xdut.xcol0.rblb) v(xdut.xcol1.rblb) v(xdut.xcol2.rblb) v(xdut.xcol3.rblb) v(xdut.xcol4.rblb) v(xdut.xcol5.rblb)
+ v(xdut.xcol6.rblb) v(xdut.xcol7.rblb) v(xdut.xcol8.rblb) v(xdut.xcol9.rblb) v(xdut.xcol10.rblb) v(xdut.xcol11.rblb)
+ v(xdut.xcol12.rblb) v(xdut.xcol13.rblb) v(xdut.xcol14.rblb) v(xdut.xcol15.rblb)
* the sequence's idle cycle (19, checkerboard) and stop cycle (29, adverse); each idle ends tidle after the cycle's
* own clock time, the clock having fallen tper + tidle before that end (tests/test_measure_leakage.py checks these cycles)
let tstop = t0 + 29*tper + thi + 2*tidle
tran 100p $&tstop 0 200n uic
echo "@vdd $&vdd"
* the ideal source, rsupply, lsupply and the VDD pin carry one current: the source's, negated
let idd = -i(vsrc)
let n = 1
foreach k 19 29
  let te = t0 + $k*tper + thi + n*tidle
  let t1 = te - 10e-6
  let tp = te - 1e-9
  let ia = -1
  meas tran ia avg idd from=$&t1 to=$&te
  echo "@idd $k $&ia"
* the split: each block's mean current over the same window (an ammeter's current flows from VDD into the block)
  foreach b 0 1 2 3 4
    let ib = -1
    meas tran ib avg i(vam{$b}) from=$&t1 to=$&te
    echo "@split $k $b $&ib"
  end
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let p1 = -100
    let p2 = -100
    meas tran p1 find v(xdut.xcol{$c}.rbl) at=$&tp
    meas tran p2 find v(xdut.xcol{$c}.rblb) at=$&tp
    echo "@pair $k $c $&p1 $&p2"
  end
  let p1 = -100
  let p2 = -100
  meas tran p1 find v(xdut.xrep.rbl) at=$&tp
  meas tran p2 find v(xdut.xrep.rblb) at=$&tp
  echo "@pair $k 16 $&p1 $&p2"
  let n = n + 1
end
rusage tranpoints traniter
.endc
.end
