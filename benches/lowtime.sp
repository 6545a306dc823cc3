* lowtime: the shortest clock low phase, and the input setup before the rise, that the self-timed read allows (R4).
* benches/onecol.inc with the mismatch bench's sequence (row 15 holds 1, row 14 holds 0; read 15, 14, 15: two
* switch reads), run again for each low phase (the datasheet's 6 ns high phase, benches/cycle.inc; inputs changing
* th = 1 ns after the fall), then for each setup (low phase 5 ns, inputs changing later: setup = low phase - th).
* The low phases step down from 5 ns through 3.04 ns (the 3.5 ns tCKL less 15%) to 1.0 ns.
* In each read: the replica's lines and DONE 20 ps before the clock's rise (reset: RBL at VDD, RBLB and DONE at 0),
* Q 3.5 ns after the rise, READ 50 ps before the fall (READ ended), the other row's read wordline's peak; and the
* replica's reset PMOS gate RSTRB against the read row's RWL (no crowbar on RBL): RSTRB's 0.9 VDD rise (PMOS off) and
* RWL's 10% rise at the read's start, RWL's 10% fall and RSTRB's 0.9 VDD fall at the low phase's start.
* Raw lines for benches/measure.py lowtime: '@run I tlow th', then '@lt I K rbl rblb done q read rwl_other' and
* '@ov I K rstrb_off rwl_on rwl_off rstrb_on' (times after the clock's rise, -1 where an edge never came).
.param thi=6n tlow=5n tper={thi+tlow} th=1n tedge=100p t0=6n tsample=3.5n
.csparam vdd={vdd}
.include supply.inc
.include stim/onecol.inc
.include onecol.inc
.control
save v(q) v(read) v(rwl14) v(rwl15) v(xrep.rbl) v(xrep.rblb) v(xrep.rstrb) v(xtim.done)
echo "@vdd $&vdd"
* low phases at th = 1 ns, then setups (5 ns - th) at a 5 ns low phase, down to inputs changing after the rise
compose tls values 5e-9 4e-9 3.5e-9 3.04e-9 2.8e-9 2.6e-9 2.4e-9 2.2e-9 2e-9 1.8e-9 1.6e-9 1.4e-9 1.2e-9 1e-9 5e-9 5e-9 5e-9 5e-9 5e-9 5e-9 5e-9 5e-9 5e-9 5e-9 5e-9
compose ths values 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 3e-9 4e-9 4.4e-9 4.6e-9 4.8e-9 4.9e-9 4.95e-9 5e-9 5.1e-9 5.2e-9 5.3e-9
let thi = 6e-9
let v10 = 0.1*vdd
let v90 = 0.9*vdd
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
    let o1 = -1
    let o2 = -1
    let o3 = -1
    let o4 = -1
    meas tran o1 when v(xrep.rstrb)=$&v90 rise=1 from=$&ta
    meas tran o4 when v(xrep.rstrb)=$&v90 fall=1 from=$&ta
    if $k = 4
      meas tran o2 when v(rwl14)=$&v10 rise=1 from=$&ta
      meas tran o3 when v(rwl14)=$&v10 fall=1 from=$&ta
    else
      meas tran o2 when v(rwl15)=$&v10 rise=1 from=$&ta
      meas tran o3 when v(rwl15)=$&v10 fall=1 from=$&ta
    end
    if o1 > 0
      let o1 = o1 - ta
    end
    if o2 > 0
      let o2 = o2 - ta
    end
    if o3 > 0
      let o3 = o3 - ta
    end
    if o4 > 0
      let o4 = o4 - ta
    end
    echo "@ov $&i $k $&o1 $&o2 $&o3 $&o4"
  end
  destroy all
  let i = i + 1
end
.endc
.end
