clkpin: CLK pin capacitance of sky130_rk_sc_hd__rdfxtp_1 beside sky130_fd_sc_hd__dfrtp_1

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/sky130_rk_sc_hd__rdfxtp_1/sky130_rk_sc_hd__rdfxtp_1.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.csparam vdd={vdd}

* supplies and held inputs
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vd d 0 0
vsave save 0 0
vrestore restore 0 0
vresetb resetb 0 {vdd}

* drive both CLK pins from one ramp through 0 V ammeters
* The cycle at 1 ns writes D = 0 into both flops, so only the clock nets switch on the
* measured edges at 5 and 9 ns.
vclk clk 0 dc 0 ac 1 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 9n {vdd} 9.1n 0)
vmr clk clkr 0
vmd clk clkd 0

* cells under test
* CLK D SAVE RESTORE KAPWR VGND VNB VPB VPWR Q
xr clkr d save restore vpwr vgnd vgnd vpwr vpwr qr sky130_rk_sc_hd__rdfxtp_1
* CLK D RESET_B VGND VNB VPB VPWR Q
xd clkd d resetb vgnd vgnd vpwr vpwr qd sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1

* integrate the charge over each measured edge
echo "clkpin: transient, charge over each CLK edge"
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

* convert to fF and check that Q held 0
let rdfxtp_clk_rise_ff = qr_rise/vdd*1e15
let rdfxtp_clk_fall_ff = -qr_fall/vdd*1e15
let dfrtp_clk_rise_ff = qd_rise/vdd*1e15
let dfrtp_clk_fall_ff = -qd_fall/vdd*1e15
let rdfxtp_q_at_edges_v = max(abs(qr_before), abs(qr_after))
let rdfxtp_q_at_edges_pct = rdfxtp_q_at_edges_v/vdd*100
let dfrtp_q_at_edges_v = max(abs(qd_before), abs(qd_after))
let rdfxtp_over_dfrtp = max(rdfxtp_clk_rise_ff, rdfxtp_clk_fall_ff)/max(dfrtp_clk_rise_ff, dfrtp_clk_fall_ff)

* keep the edge figures in variables, since the ac runs below make a new current plot
set r_rise = "$&rdfxtp_clk_rise_ff"
set r_fall = "$&rdfxtp_clk_fall_ff"
set d_rise = "$&dfrtp_clk_rise_ff"
set d_fall = "$&dfrtp_clk_fall_ff"

* print the charge figures
echo "RESULTS"
print vdd
print rdfxtp_clk_rise_ff rdfxtp_clk_fall_ff
print dfrtp_clk_rise_ff dfrtp_clk_fall_ff
print rdfxtp_over_dfrtp
print rdfxtp_q_at_edges_v dfrtp_q_at_edges_v
print rdfxtp_q_at_edges_pct

* take the small-signal capacitance at 10 MHz, CLK low
echo "clkpin: small-signal ac, CLK low"
alter vclk dc = 0
ac lin 1 10meg 10meg
let rdfxtp_clk_ac_ff_lo = imag(i(vmr))/(2*pi*1e7)*1e15
let dfrtp_clk_ac_ff_lo = imag(i(vmd))/(2*pi*1e7)*1e15
set r_lo = "$&rdfxtp_clk_ac_ff_lo"
set d_lo = "$&dfrtp_clk_ac_ff_lo"
print rdfxtp_clk_ac_ff_lo dfrtp_clk_ac_ff_lo

* repeat with CLK high
echo "clkpin: small-signal ac, CLK high"
alter vclk dc = $&vdd
ac lin 1 10meg 10meg
let rdfxtp_clk_ac_ff_hi = imag(i(vmr))/(2*pi*1e7)*1e15
let dfrtp_clk_ac_ff_hi = imag(i(vmd))/(2*pi*1e7)*1e15
print rdfxtp_clk_ac_ff_hi dfrtp_clk_ac_ff_hi

* compare the methods, printing the edge farther from 1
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
