* rhead: the read lines' header (decoder_rhead) serving one read line, a check of the drawn header against its
* schematic (signoff sim signoff/decoder.toml rhead --corner tt, and again with --schematic).
* One line driver's output inverter on VR, as in decoder_rline: PMOS 20u/0.13u from VR, NMOS 2.4u, into the 74 fF of
* a read wordline (34 read-port gates and the wire along 17 columns). VDD is an ideal source: the sag is the header's
* and its wiring's alone. VN carries nothing here.
* Two copies side by side on the same inputs: Xhd with that driver alone on VR (the one-driver load), and Xhd2 with the
* rest of the rail's load too, as benches/onecol.inc stands it in: the other 16 read lines' (15 RWL and RDL) off
* line PMOS, 16 x 20u/0.13u, and the 16 write lines' off line PMOS, 16 x 2.3u/0.20u, each drain on a low line.
* Sequence: RSUPB low (clock high, header on) to 0.5 ns, high through a 3.5 ns low phase (header off, VR held only by
* leakage), falling at 4 ns (the clock's rise); the line inverter's input falls with it, so the line's pull-up starts
* while the header turns on (in the macro the decode path delays it by some hundreds of ps: a bound, not the read).
* Figures (the second copy's with _rail): vr_kick_mv (VR's highest point above VDD in the low phase, from RSUPB's
* rise through the header's gate-drain capacitance), vr_sag_mv (VDD less VR's lowest point while the line rises),
* wl_rise_ps (RSUPB's 50% fall to the line's 50% rise), vdd_peak_ma (the copy's largest supply current, through the
* header, the RSUP inverter's and the rail's leakage: the current that sizes VR's metal). Each copy has its own VDD
* source.
.csparam vdd={vdd}
.csparam v50={vdd/2}
Vdd VDD 0 {vdd}
Vrsupb RSUPB 0 pwl(0 0 0.5n 0 0.55n {vdd} 4n {vdd} 4.05n 0)
Vy Y 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
Xhd RSUPB VR VN VDD 0 decoder_rhead
XMp WL Y VR VDD sg13_lv_pmos w=20.0u l=0.13u ng=4 m=1
XMn WL Y 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
Cl WL 0 74f
Vdd2 VDD2 0 {vdd}
Xhd2 RSUPB VR2 VN2 VDD2 0 decoder_rhead
XMp2 WL2 Y VR2 VDD2 sg13_lv_pmos w=20.0u l=0.13u ng=4 m=1
XMn2 WL2 Y 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
Cl2 WL2 0 74f
XLvr 0 VDD2 VR2 VDD2 sg13_lv_pmos w=320u l=0.13u ng=1 m=1
XLvw 0 VDD2 VR2 VDD2 sg13_lv_pmos w=36.8u l=0.20u ng=1 m=1
.control
save v(vr) v(wl) v(vr2) v(wl2) v(rsupb) i(vdd) i(vdd2)
tran 2p 6n
meas tran trs when v(rsupb)=$&v50 fall=1 from=3.9n
meas tran twl when v(wl)=$&v50 rise=1 from=3.9n
meas tran twl2 when v(wl2)=$&v50 rise=1 from=3.9n
meas tran vrmax max v(vr) from=0.5n to=4n
meas tran vrmax2 max v(vr2) from=0.5n to=4n
meas tran vrmin min v(vr) from=4n to=6n
meas tran vrmin2 min v(vr2) from=4n to=6n
meas tran ipk min i(vdd) from=4n to=6n
meas tran ipk2 min i(vdd2) from=4n to=6n
let vdd_peak_ma = -ipk*1000
let vdd_peak_rail_ma = -ipk2*1000
let vr_kick_mv = (vrmax - vdd)*1000
let vr_sag_mv = (vdd - vrmin)*1000
let wl_rise_ps = (twl - trs)*1e12
let vr_kick_rail_mv = (vrmax2 - vdd)*1000
let vr_sag_rail_mv = (vdd - vrmin2)*1000
let wl_rise_rail_ps = (twl2 - trs)*1e12
echo "vr_kick_mv = $&vr_kick_mv"
echo "vr_sag_mv = $&vr_sag_mv"
echo "wl_rise_ps = $&wl_rise_ps"
echo "vdd_peak_ma = $&vdd_peak_ma"
echo "vr_kick_rail_mv = $&vr_kick_rail_mv"
echo "vr_sag_rail_mv = $&vr_sag_rail_mv"
echo "wl_rise_rail_ps = $&wl_rise_rail_ps"
echo "vdd_peak_rail_ma = $&vdd_peak_rail_ma"
rusage tranpoints traniter
.endc
.end
