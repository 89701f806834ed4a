clkpin: CLK pin capacitance of sky130_rk_sc_hd__rdfxtp_1 beside sky130_fd_sc_hd__dfrtp_1, one ideal ramp
* Architecture 4.3, design review B4, issue 6 item 5. One source, vclk, drives both CLK pins through
* 0 V ammeters (vmr: rdfxtp_1, vmd: dfrtp_1), so both cells see the same ideal ramp, 0 to vdd in
* 100 ps (0-100 %). Held, both cells: D = 0 V; rdfxtp_1 SAVE = RESTORE = 0 V; dfrtp_1 RESET_B = vdd;
* VPWR, KAPWR and VPB at vdd; VGND and VNB at 0 V; Q unloaded.
* CLK rises at 1 ns and falls at 3 ns (a conditioning cycle: both flops take D = 0); the measured edges
* rise at 5 ns and fall at 9 ns. So at both measured edges each flop holds Q = 0 and takes D = 0: Q,
* master and slave keep their levels and only the clock nets switch. rdfxtp_q_at_edges_v and
* dfrtp_q_at_edges_v print the largest |Q| at 4.9 ns and 11 ns; rdfxtp_q_at_edges_pct is rdfxtp_1's
* as a share of vdd (row clkpin_state_held), so a flop that does not hold Q = 0 fails the bench.
* Cells, as signoff supplies them: with --schematic, rdfxtp_1's hand-written schematic and the kit's
* spice netlist of dfrtp_1 (devices only); without it, both extracted by Magic (dfrtp_1 from the kit's
* GDS), with wiring capacitance. Both cells are always the same kind, so the ratio is like for like.
*
* Method 1, charge (the figures that row clk_pin_rdfxtp judges): the integral of the ammeter's current
* from 0.1 ns before the edge to 1.9 ns after it, divided by the swing vdd, in fF:
*   rdfxtp_clk_rise_ff, rdfxtp_clk_fall_ff, dfrtp_clk_rise_ff, dfrtp_clk_fall_ff
* It holds all the charge that the CLK net takes over a full swing: the gate charge of the first clock
* inverter through every region of both devices, the CLK wiring's capacitance (extracted), and the
* Miller charge of every capacitance from CLK to a net that swings the other way (the inverter's
* gate-drain capacitance and the CLK wire's coupling to the inverted clock see twice the swing).
*   rdfxtp_over_dfrtp = max(rdfxtp_clk_rise_ff, rdfxtp_clk_fall_ff) / max(dfrtp_clk_rise_ff, dfrtp_clk_fall_ff)
*
* Method 2, small signal: the same source with ac 1 at a DC bias, CLK at 0 V (_lo) and at vdd (_hi);
* C = Im(I) / (2 pi f) of the ammeter's current at f = 10 MHz, in fF:
*   rdfxtp_clk_ac_ff_lo, rdfxtp_clk_ac_ff_hi, dfrtp_clk_ac_ff_lo, dfrtp_clk_ac_ff_hi
* It holds the pin's capacitance at that bias only: the first clock inverter sits at a rail with a gain
* near 0, so no Miller multiplication, and none of the charge that the devices take between the rails.
* The latches hold whatever states ngspice's operating point finds; CLK reaches a latch node only
* through wiring coupling. (Run in /tmp on the schematic at tt: with .nodeset forcing the other slave
* state, and the master then at mid-rail, rdfxtp_1's two AC figures were the same to 4 digits.)
*
* Comparison of the methods (row clkpin_methods_agree): each edge's charge figure over the mean of the
* two AC figures, and of the two edges the one farther from 1 is printed:
*   rdfxtp_charge_over_ac (dfrtp_charge_over_ac, the same for dfrtp_1, printed beside it)
* It sits above 1 by the Miller and between-rails charge that only method 1 counts; a factor of 2 in
* either method, or an edge of the wrong sign, takes it out of 0.7 to 1.4.
*
* Run by signoff (it sets vdd, the temperature and the models, and puts in the cells):
*   signoff sim signoff/rekeep.toml clkpin [--corner tt_025C_1v80|ss_100C_1v60] [--schematic]
* Standalone at tt, schematic and the kit's netlist: ngspice -b benches/clkpin.sp from the project root.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/sky130_rk_sc_hd__rdfxtp_1/sky130_rk_sc_hd__rdfxtp_1.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vd d 0 0
vsave save 0 0
vrestore restore 0 0
vresetb resetb 0 {vdd}
vclk clk 0 dc 0 ac 1 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 9n {vdd} 9.1n 0)
vmr clk clkr 0
vmd clk clkd 0

* CLK D SAVE RESTORE KAPWR VGND VNB VPB VPWR Q
xr clkr d save restore vpwr vgnd vgnd vpwr vpwr qr sky130_rk_sc_hd__rdfxtp_1
* CLK D RESET_B VGND VNB VPB VPWR Q
xd clkd d resetb vgnd vgnd vpwr vpwr qd sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1

* method 1: charge over each measured edge
tran 1p 12n 0 5p
let ir = i(vmr)
let id = i(vmd)
meas tran qr_rise integ ir from=4.9n to=7n
meas tran qr_fall integ ir from=8.9n to=11n
meas tran qd_rise integ id from=4.9n to=7n
meas tran qd_fall integ id from=8.9n to=11n
meas tran qr_before find v(qr) at=4.9n
meas tran qr_after find v(qr) at=11n
meas tran qd_before find v(qd) at=4.9n
meas tran qd_after find v(qd) at=11n
let rdfxtp_clk_rise_ff = qr_rise/vdd*1e15
let rdfxtp_clk_fall_ff = -qr_fall/vdd*1e15
let dfrtp_clk_rise_ff = qd_rise/vdd*1e15
let dfrtp_clk_fall_ff = -qd_fall/vdd*1e15
let rdfxtp_q_at_edges_v = max(abs(qr_before), abs(qr_after))
let rdfxtp_q_at_edges_pct = rdfxtp_q_at_edges_v/vdd*100
let dfrtp_q_at_edges_v = max(abs(qd_before), abs(qd_after))
let rdfxtp_over_dfrtp = max(rdfxtp_clk_rise_ff, rdfxtp_clk_fall_ff)/max(dfrtp_clk_rise_ff, dfrtp_clk_fall_ff)
set r_rise = "$&rdfxtp_clk_rise_ff"
set r_fall = "$&rdfxtp_clk_fall_ff"
set d_rise = "$&dfrtp_clk_rise_ff"
set d_fall = "$&dfrtp_clk_fall_ff"
echo "RESULTS"
print vdd
print rdfxtp_clk_rise_ff rdfxtp_clk_fall_ff
print dfrtp_clk_rise_ff dfrtp_clk_fall_ff
print rdfxtp_over_dfrtp
print rdfxtp_q_at_edges_v dfrtp_q_at_edges_v
print rdfxtp_q_at_edges_pct

* method 2: small signal at 10 MHz, CLK biased at 0 V, then at vdd
alter vclk dc = 0
ac lin 1 10meg 10meg
let rdfxtp_clk_ac_ff_lo = imag(i(vmr))/(2*pi*1e7)*1e15
let dfrtp_clk_ac_ff_lo = imag(i(vmd))/(2*pi*1e7)*1e15
set r_lo = "$&rdfxtp_clk_ac_ff_lo"
set d_lo = "$&dfrtp_clk_ac_ff_lo"
print rdfxtp_clk_ac_ff_lo dfrtp_clk_ac_ff_lo
alter vclk dc = $&vdd
ac lin 1 10meg 10meg
let rdfxtp_clk_ac_ff_hi = imag(i(vmr))/(2*pi*1e7)*1e15
let dfrtp_clk_ac_ff_hi = imag(i(vmd))/(2*pi*1e7)*1e15
print rdfxtp_clk_ac_ff_hi dfrtp_clk_ac_ff_hi

* each edge's charge over the mean of the two small-signal values; the edge farther from 1 is printed
let r_ac = ($r_lo + rdfxtp_clk_ac_ff_hi)/2
let r_er = $r_rise/r_ac
let r_ef = $r_fall/r_ac
let r_sel = abs(r_er - 1) ge abs(r_ef - 1)
let rdfxtp_charge_over_ac = r_sel*r_er + (1 - r_sel)*r_ef
let d_ac = ($d_lo + dfrtp_clk_ac_ff_hi)/2
let d_er = $d_rise/d_ac
let d_ef = $d_fall/d_ac
let d_sel = abs(d_er - 1) ge abs(d_ef - 1)
let dfrtp_charge_over_ac = d_sel*d_er + (1 - d_sel)*d_ef
print rdfxtp_charge_over_ac dfrtp_charge_over_ac
quit
.endc
.end
