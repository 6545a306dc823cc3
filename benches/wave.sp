* wave: the switch read's waveforms for the datasheet, one loaded column, no mismatch.
* The mismatch bench's sequence and circuit (benches/onecol.inc): row 15 holds 1 and row 14 holds 0; read 15 (sets
* the pair), 14 (switch, Q falls: RBLB rises), 15 (switch, Q rises: RBL rises). Run at one corner without samples.
* Writes cycles 3 to 5 of CLK, RWL14, RWL15, RDL, the read bitline pair, Q and READ to wave.txt in the run's own
* folder (ngspice's working directory), one time column and a header of names, for doc/plots/wave.py.
* Prints the saved time points and the clock 50% to Q 50% of each switch read (one column, not the access row).
.include cycle.inc
.csparam tper={tper}
.csparam t0={t0}
.csparam vdd={vdd}
.csparam v50={vdd/2}
.include supply.inc
.include stim/onecol.inc
.include onecol.inc
.control
save v(clk) v(rwl14) v(rwl15) v(rdl) v(xcol.rbl) v(xcol.rblb) v(q) v(read)
* output from cycle 3's rise only (tran's tstart): the file holds the three reads and nothing before them
let tw = t0 + 3*tper
let tstop = t0 + ncycles*tper
tran 100p $&tstop $&tw uic
* cycle 4: Q falls; cycle 5: Q rises
let tc4 = -1
let tc5 = -1
let tq4 = -1
let tq5 = -1
let ta4 = t0 + 4*tper - 0.2e-9
let ta5 = t0 + 5*tper - 0.2e-9
meas tran tc4 when v(clk)=$&v50 rise=1 from=$&ta4
meas tran tq4 when v(q)=$&v50 fall=1 from=$&tc4
meas tran tc5 when v(clk)=$&v50 rise=1 from=$&ta5
meas tran tq5 when v(q)=$&v50 rise=1 from=$&tc5
let fall_ns = (tq4 - tc4)*1e9
let rise_ns = (tq5 - tc5)*1e9
let npts = length(time)
echo "wave_points = $&npts"
echo "clk_to_q_fall_ns = $&fall_ns"
echo "clk_to_q_rise_ns = $&rise_ns"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(clk) v(rwl14) v(rwl15) v(rdl) v(xcol.rbl) v(xcol.rblb) v(q) v(read)
rusage tranpoints traniter
.endc
.end
