* periphery: the model's periphery terms and t_clk_rwl. The timing block, the whole decoder and the replica, with the
* 16 data columns and their write drivers stood in for by their gate loads on every line they load, and every line's
* wire load. model/characterise.py runs it at the corner. The column deck (model/decks/column.sp) adds what one column
* and its write driver draw; the model sums 16 of those with these terms.
* Sequence (benches/gen_stimulus.py, seq_modelper): N, R15, R15, R14, R0, W15, W0, N, then the clock stops for tidle.
* Raw lines for model/characterise.py: per cycle the whole-cycle supply energy; in each read the clock's 50% rise and
* the selected RWL's 50% rise; the mean idle current.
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
* reltol 1e-4 in place of the header's 1e-3 for this deck: at 1e-3 it stopped at ss_cold ('timestep too small' at
* the supply node, at the replica's switch that ends a read, as the header of the decoder's line drivers draws its
* charge) with ngspice's truncation tolerance 7 on one set of wire loads and with 3 on the next (doc/design_notes.md);
* reltol 1e-4 ran both, as it does the column deck
.option reltol=1e-4
* breakpoints every 100 ps through the active cycles (power-up and cycles 0..7), as in model/decks/column.sp
Vbp1 bp1 0 pulse(0 1 0 100p 100p 0 200p {floor((t0+8*tper)/200p)})
Rbp1 bp1 0 1e9
.include ../../benches/stim/modelper.inc
* the blocks and the decoder's wired top (decoder_wired: the read predecode lines' wire), as the benches' top has them
.include ../../cells/linebuffer_wired.spice
Xtim CLK RE WE DET READ RSUPB WRITE WRITEB RSTR VDD 0 timing
Xdec A0 A1 A2 A3 READ RSUPB WRITEB RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RDL VDD 0 decoder_wired
Xrep RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RDL RSTR DET VDD 0 replica
* the 16 data columns on each read wordline: 32 read-port gates 0.60u/0.13u (19.2u); wire: the drawn column's
* extracted segment (2.23 fF) times 16 (the replica's own segment is in its extraction)
XLr0 0 RWL0 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl0 RWL0 0 35.68f
XLr1 0 RWL1 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl1 RWL1 0 35.68f
XLr2 0 RWL2 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl2 RWL2 0 35.68f
XLr3 0 RWL3 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl3 RWL3 0 35.68f
XLr4 0 RWL4 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl4 RWL4 0 35.68f
XLr5 0 RWL5 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl5 RWL5 0 35.68f
XLr6 0 RWL6 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl6 RWL6 0 35.68f
XLr7 0 RWL7 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl7 RWL7 0 35.68f
XLr8 0 RWL8 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl8 RWL8 0 35.68f
XLr9 0 RWL9 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl9 RWL9 0 35.68f
XLr10 0 RWL10 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl10 RWL10 0 35.68f
XLr11 0 RWL11 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl11 RWL11 0 35.68f
XLr12 0 RWL12 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl12 RWL12 0 35.68f
XLr13 0 RWL13 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl13 RWL13 0 35.68f
XLr14 0 RWL14 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl14 RWL14 0 35.68f
XLr15 0 RWL15 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=1 m=1
Cw_rwl15 RWL15 0 35.68f
* the 16 data columns on each write wordline: 32 access gates 0.40u/0.13u (12.8u); wire: the drawn column's
* extracted segment (1.67 fF) times 16 (the write wordlines end at the last data column)
XLw0 0 WWL0 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl0 WWL0 0 26.72f
XLw1 0 WWL1 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl1 WWL1 0 26.72f
XLw2 0 WWL2 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl2 WWL2 0 26.72f
XLw3 0 WWL3 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl3 WWL3 0 26.72f
XLw4 0 WWL4 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl4 WWL4 0 26.72f
XLw5 0 WWL5 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl5 WWL5 0 26.72f
XLw6 0 WWL6 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl6 WWL6 0 26.72f
XLw7 0 WWL7 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl7 WWL7 0 26.72f
XLw8 0 WWL8 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl8 WWL8 0 26.72f
XLw9 0 WWL9 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl9 WWL9 0 26.72f
XLw10 0 WWL10 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl10 WWL10 0 26.72f
XLw11 0 WWL11 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl11 WWL11 0 26.72f
XLw12 0 WWL12 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl12 WWL12 0 26.72f
XLw13 0 WWL13 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl13 WWL13 0 26.72f
XLw14 0 WWL14 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl14 WWL14 0 26.72f
XLw15 0 WWL15 0 0 sg13_lv_nmos w=12.8u l=0.13u ng=1 m=1
Cw_wwl15 WWL15 0 26.72f
* the 16 ccpc enables on RDL: INV_R 0.60u/0.13u PMOS and 0.30u NMOS, keeper gate 0.15u/2.0u, each; wire: the
* drawn column's extracted segment (3.76 fF) times 16 (the replica's own stub is in its extraction)
XLdp VDD RDL VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=1 m=1
XLdn 0 RDL 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=1 m=1
XLdk VDD RDL VDD VDD sg13_lv_pmos w=2.4u l=2.0u ng=1 m=1
Cw_rdl RDL 0 60.16f
* the 16 write drivers' WRITE inputs: an inverter (0.40u PMOS, 1.2u NMOS) and two 1.0u enable NMOS each
XLwp VDD WRITE VDD VDD sg13_lv_pmos w=6.4u l=0.13u ng=1 m=1
XLwn 0 WRITE 0 0 sg13_lv_nmos w=51.2u l=0.13u ng=1 m=1
* the strobes' wires at 0.2 fF/um over the drawn pitches, as in the top (cells/gen_linebuffer.py)
Cw_read READ 0 10.37f
Cw_rsupb RSUPB 0 10.37f
Cw_writeb WRITEB 0 9.76f
Cw_write WRITE 0 16.32f
Cw_det DET 0 17.34f
Cw_rstr RSTR 0 17.34f
.control
save v(vdd) i(vsrc) v(clk) v(rwl0) v(rwl14) v(rwl15)
let tstop = t0 + 8*tper + tidle
tran 100p $&tstop 0 200n uic
echo "@vdd $&vsup"
* the ideal source, rsupply, lsupply and the VDD pin carry one current: the source's, negated
let pw = -v(vdd)*i(vsrc)
let k = 1
while k < 8
  let ta = t0 + k*tper
  let tb = ta + tper
  let ew = -1
  meas tran ew integ pw from=$&ta to=$&tb
  echo "@e $&k $&ew"
  let k = k + 1
end
* reads: cycles 1, 2 (row 15), 3 (row 14), 4 (row 0)
foreach k 1 2 3 4
  let ta = t0 + $k*tper - 0.2e-9
  let tc = -1
  let tw = -1
  meas tran tc when v(clk)=$&v50 rise=1 from=$&ta
  if $k = 3
    meas tran tw when v(rwl14)=$&v50 rise=1 from=$&ta
  else
    if $k = 4
      meas tran tw when v(rwl0)=$&v50 rise=1 from=$&ta
    else
      meas tran tw when v(rwl15)=$&v50 rise=1 from=$&ta
    end
  end
  echo "@read $k $&tc $&tw"
end
let te = tstop
let t1 = tstop - tavg
let idd = -i(vsrc)
let ia = -1
meas tran ia avg idd from=$&t1 to=$&te
echo "@idle $&ia"
rusage tranpoints traniter
.endc
.end
