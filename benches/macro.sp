* macro: the whole macro writes a checkerboard into all 16 rows, reads them all, then writes and reads the inverse.
* Row 15 is written last and row 0 read first (an address change across a write's close); adjacent rows hold
* opposite words. VDD from a ramped ideal source through rsupply and lsupply; inputs from kit buffers on vlogic,
* changing th after the clock's fall; each Q into a kit flip-flop's D and 10 fF.
* Raw lines (judged by benches/measure.py macro): every Q sampled 3.5 ns (the access limit) after each rise, and
* each write wordline's peak in each cycle. Figures: bit_errors (a bit not within 10% of its rail at the sample),
* wwl_peak_v (the highest unselected write wordline).
.include cycle.inc
.param tsample=3.5n
.csparam tper={tper}
.csparam t0={t0}
.csparam tsample={tsample}
.csparam vdd={vdd}
.include supply.inc
.include stim/macro.inc
.include dut.inc
.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
let tstop = t0 + ncycles*tper
tran 100p $&tstop uic
echo "@vdd $&vdd"
let k = 0
while k < ncycles
  let ts = t0 + k*tper + tsample
  let ta = t0 + k*tper
  let tb = ta + tper
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let vq = -100
    meas tran vq find v(q$b) at=$&ts
    echo "@q $&k $b $&vq"
    let p = -100
    meas tran p max v(xdut.wwl$b) from=$&ta to=$&tb
    echo "@wwl $&k $b $&p"
  end
  let k = k + 1
end
rusage tranpoints traniter
.endc
.end
