* lowtime: the shortest clock low phase, and the input setup before the rise, that the self-timed read allows (R4).
* benches/onecol.inc with the mismatch bench's sequence (row 15 holds 1, row 14 holds 0; read 15, 14, 15: two
* switch reads), run again for each low phase (high phase 5 ns, inputs changing th = 1 ns after the fall), then
* for each setup (low phase 5 ns, inputs changing later: setup = low phase - th).
* In each read: the replica's lines and DONE 20 ps before the clock's rise (reset: RBL at VDD, RBLB and DONE at 0),
* Q 3.5 ns after the rise, READ 50 ps before the fall (READ ended), the other row's read wordline's peak.
* Raw lines for benches/measure.py lowtime: '@run I tlow th', then '@lt I K rbl rblb done q read rwl_other'.
.param thi=5n tlow=5n tper={thi+tlow} th=1n tedge=100p t0=6n tsample=3.5n
.csparam vdd={vdd}
.include supply.inc
.include stim/mismatch.inc
.include onecol.inc
.control
save v(q) v(read) v(rwl14) v(rwl15) v(xrep.rbl) v(xrep.rblb) v(xtim.done)
echo "@vdd $&vdd"
* low phases at th = 1 ns, then setups (5 ns - th) at a 5 ns low phase, down to inputs changing after the rise
compose tls values 5e-9 4e-9 3.5e-9 3e-9 2.8e-9 2.6e-9 2.4e-9 2.2e-9 2e-9 1.8e-9 1.6e-9 1.4e-9 5e-9 5e-9 5e-9 5e-9 5e-9 5e-9 5e-9 5e-9 5e-9 5e-9 5e-9
compose ths values 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 3e-9 4e-9 4.4e-9 4.6e-9 4.8e-9 4.9e-9 4.95e-9 5e-9 5.1e-9 5.2e-9 5.3e-9
let thi = 5e-9
let t0 = 6e-9
let tsample = 3.5e-9
let v50 = vdd/2
let i = 0
while i < length(tls)
  let tl = tls[i]
  let thv = ths[i]
  let tp = thi + tl
  alterparam tlow = $&tl
  alterparam th = $&thv
  reset
  let tstop = t0 + 6*tp
  tran 100p $&tstop uic
  echo "@run $&i $&tl $&thv"
* reads in cycles 3 (row 15), 4 (row 14) and 5 (row 15)
  foreach k 3 4 5
    let ta = t0 + $k*tp
    let tr = ta - 20e-12
    let ts = ta + tsample
    let tf = ta + thi - 50e-12
    let r1 = -100
    let r2 = -100
    let r3 = -100
    let vq = -100
    let vrd = -100
    let pk = -100
    meas tran r1 find v(xrep.rbl) at=$&tr
    meas tran r2 find v(xrep.rblb) at=$&tr
    meas tran r3 find v(xtim.done) at=$&tr
    meas tran vq find v(q) at=$&ts
    meas tran vrd find v(read) at=$&tf
    if $k = 4
      meas tran pk max v(rwl15) from=$&ta to=$&tf
    else
      meas tran pk max v(rwl14) from=$&ta to=$&tf
    end
    echo "@lt $&i $k $&r1 $&r2 $&r3 $&vq $&vrd $&pk"
  end
  destroy all
  let i = i + 1
end
.endc
.end
