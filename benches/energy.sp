* energy: supply energy per read, whole macro, whole clock cycles.
* Rows 0..3 get the checkerboard; row 3 is read to set the pairs; rows 0..3 are read twice over (each read switches
* every bit and changes the address: the switch reads); then rows 1, 3, 1, 3, .. (stride 2: same data, new address
* each time: the hold reads), 8 of each.
* Energy is the integral of v(VDD) times the current into the macro's VDD pin, over each whole cycle and over its
* high phase alone; the bench's drivers and loads are on vlogic and not counted.
* Raw lines for benches/measure.py energy: per cycle, whole-cycle and high-phase energy in joules.
.include cycle.inc
.csparam tper={tper}
.csparam thi={thi}
.csparam t0={t0}
.include supply.inc
.include stim/energy.inc
.include dut.inc
.control
save v(vdd) i(vsrc)
let tstop = t0 + ncycles*tper
tran 100p $&tstop uic
* the ideal source, rsupply, lsupply and the VDD pin carry one current: the source's, negated
let pw = -v(vdd)*i(vsrc)
let k = 1
while k < ncycles
  let ta = t0 + k*tper
  let tb = ta + tper
  let th = ta + thi
  let ew = -1
  let eh = -1
  meas tran ew integ pw from=$&ta to=$&tb
  meas tran eh integ pw from=$&ta to=$&th
  echo "@e $&k $&ew $&eh"
  let k = k + 1
end
rusage tranpoints traniter
.endc
.end
