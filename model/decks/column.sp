* column: the model's column terms, one loaded extracted column (benches/onecol.inc: timing, the decoder's lines for
* rows 14 and 15, the replica, one column with its write driver, the other 15 columns stood in for by their loads).
* model/characterise.py runs it at the corner; it gives the column and its write driver their own supply branch
* (the 0 V source Vcolm from VDD to VDDC, the ammeter of the column's terms) when it assembles the deck.
* Sequence (benches/gen_stimulus.py, seq_modelcol): N, W15 (1), W14 (0), R15 (from power-up), R15 (hold),
* R14 (switch, Q falls), R15 (switch, Q rises), W14 (1: bitlines toggle, cell flips), W15 (1: neither),
* R14 (hold, new address), N, then the clock stops for tidle.
* Raw lines for model/characterise.py: per cycle the whole-cycle supply energy of the deck and of the column branch;
* the clock's and the selected RWL's 50% rises and Q's 50% crossing in each read; Q's farthest excursion from its rail
* after RWL's rise in each hold read; the mean idle current of the deck and of the column branch.
.include ../../benches/cycle.inc
.param tidle=20u tavg=5u
.csparam tper={tper}
.csparam thi={thi}
.csparam t0={t0}
.csparam tidle={tidle}
.csparam tavg={tavg}
.csparam vsup={vdd}
.csparam v50={vdd/2}
.include ../../benches/supply.inc
* breakpoints every 100 ps through the active cycles (power-up and cycles 0..10), where the bitcells snap at
* power-up and the replica's Schmitt stage in each read; the idle takes a 200 ns largest step (as benches/leakage.sp)
Vbp1 bp1 0 pulse(0 1 0 100p 100p 0 200p {floor((t0+11*tper)/200p)})
Rbp1 bp1 0 1e9
.include ../../benches/stim/modelcol.inc
.include ../../benches/onecol.inc
* reltol 1e-4 in place of the header's 1e-3, on the header's KLU: the only setting that ran this deck at all five
* corners and, at ss_cold, with the planted fault rwl_driver_long_channel in the decoder ('timestep too small' at the
* supply node as the replica's Schmitt DET stage snaps: KLU at 1e-3 stopped the faulty deck, Sparse stopped the
* design at ss_cold and fs_cold, and Sparse at 1e-4 at sf_hot; doc/design_notes.md)
.option reltol=1e-4
.control
save v(vdd) i(vsrc) i(vcolm) v(clk) v(q) v(rwl14) v(rwl15)
let tstop = t0 + 11*tper + tidle
tran 100p $&tstop 0 200n uic
echo "@vdd $&vsup"
* the ideal source, rsupply, lsupply and the VDD pin carry one current: the source's, negated
let pw = -v(vdd)*i(vsrc)
let pc = v(vdd)*i(vcolm)
let k = 1
while k < 11
  let ta = t0 + k*tper
  let tb = ta + tper
  let ew = -1
  let ec = -1
  meas tran ew integ pw from=$&ta to=$&tb
  meas tran ec integ pc from=$&ta to=$&tb
  echo "@e $&k $&ew $&ec"
  let k = k + 1
end
* reads: cycles 3, 4, 6 (row 15) and 5, 9 (row 14)
foreach k 3 4 5 6 9
  let ta = t0 + $k*tper - 0.2e-9
  let te = t0 + $k*tper + thi
  let tc = -1
  let tw = -1
  let tq = -1
  meas tran tc when v(clk)=$&v50 rise=1 from=$&ta
  if $k = 5 | $k = 9
    meas tran tw when v(rwl14)=$&v50 rise=1 from=$&ta
  else
    meas tran tw when v(rwl15)=$&v50 rise=1 from=$&ta
  end
  meas tran tq when v(q)=$&v50 cross=1 from=$&tc to=$&te
  let qmax = -100
  let qmin = -100
  meas tran qmax max v(q) from=$&tw to=$&te
  meas tran qmin min v(q) from=$&tw to=$&te
  echo "@read $k $&tc $&tw $&tq $&qmin $&qmax"
end
let te = tstop
let t1 = tstop - tavg
let idd = -i(vsrc)
let icol = i(vcolm)
let ia = -1
let ic = -1
meas tran ia avg idd from=$&t1 to=$&te
meas tran ic avg icol from=$&t1 to=$&te
echo "@idle $&ia $&ic"
rusage tranpoints traniter
.endc
.end
