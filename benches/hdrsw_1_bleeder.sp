hdrsw_1 bleeder: rail asleep under leakage, switch on-resistance, bleeder current awake
* Four copies of sky130_rk_sc_hd__hdrsw_1, KAPWR ideal, VPB = KAPWR, VNB = VGND = 0, VPWR tied to VIRTPWR.
* xsleep: awake to 1 us (rail charged to VDD by its own switch), SLEEP rises at 1 us; VIRTPWR carries
*   1 pF and ileak, a lumped 50 nA from KAPWR into the rail: the worst leakage into the rail assumed per
*   header (the switched domain's p+ diffusions reverse-biased to the KAPWR n-well, plus GIDL, plus
*   other switches' off-current; this copy's own switch leakage is in the netlist itself). Probe: an
*   off hvt pfet's drain current, junction included, at |VDS| = VDD is 2.3 pA/um (ss) and 3.3 pA/um
*   (tt), so 50 nA stands for over 10 mm of domain pfet width: a deliberately pessimistic figure.
*   vrail_asleep_pct is read at 40 us (39 us asleep).
* xon: SLEEP low, VIRTPWR forced to VDD - 50 mV: ron_ohm = 50 mV / switch current (the 8 fingers);
*   the switch current is read from this copy's own KAPWR source (the driver's leakage is in it);
*   i_bleed_awake_a is this copy's current into VGND (its own VGND source): the bleeder (gate low,
*   VDS = VDD - 50 mV) plus the driver's leakage, so an upper bound on the bleeder's.
* xhold: SLEEP high, VIRTPWR forced to 10 % of VDD: i_bleed_10pct_a is the bleeder's sink at the 10 %
*   limit (the largest leakage it holds below 10 %), read as this copy's current into VGND.
* xoff: SLEEP high, VIRTPWR forced to 0: i_rail_leak_a is the cell's own leakage into the rail (off
*   switch's channel and drain junctions; the bleeder has VDS = 0), the part that ileak does not cover.
* Run by signoff at both corners (it sets vdd, the temperature and the models, and puts in the
* extracted cell): signoff sim signoff/rekeep.toml hdrsw1_bleeder; add --schematic for the hand-written
* netlist. Standalone at tt: ngspice -b benches/hdrsw_1_bleeder.sp from the project root (the .lib and .include below).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/sky130_rk_sc_hd__hdrsw_1/sky130_rk_sc_hd__hdrsw_1.spice
.param vdd=1.8
.param ileak=50n
.csparam vdd={vdd}
.csparam ileak={ileak}

vkapwr kapwr 0 {vdd}
vvgnd vgnd 0 0

* asleep: rail collapse against leakage
vsleep1 sleep1 0 pwl(0 0 1u 0 1.00005u {vdd})
xsleep sleep1 so1 kapwr rail1 vgnd vgnd kapwr rail1 sky130_rk_sc_hd__hdrsw_1
crail1 rail1 0 1p
ileak1 kapwr rail1 {ileak}

* awake: on-resistance at |VDS| = 50 mV, bleeder off
vsleep2 sleep2 0 0
xon sleep2 so2 kapwr2 rail2 vgnd2 vgnd2 kapwr2 rail2 sky130_rk_sc_hd__hdrsw_1
vkapwr2 kapwr2 0 {vdd}
vvgnd2 vgnd2 0 0
vrail2 rail2 0 {vdd-0.05}

* asleep, rail held at 10 % of VDD: bleeder capacity, off-switch current
vsleep3 sleep3 0 {vdd}
xhold sleep3 so3 kapwr rail3 vgnd3 vgnd3 kapwr rail3 sky130_rk_sc_hd__hdrsw_1
vvgnd3 vgnd3 0 0
vrail3 rail3 0 {0.1*vdd}

* asleep, rail held at 0: the cell's own leakage into the rail (switch channel and drain junctions)
vsleep4 sleep4 0 {vdd}
xoff sleep4 so4 kapwr rail4 vgnd vgnd kapwr rail4 sky130_rk_sc_hd__hdrsw_1
vrail4 rail4 0 0

.control
set num_threads=1
save v(rail1) v(so1) i(vkapwr2) i(vrail4) i(vvgnd2) i(vvgnd3)
tran 10n 40u
meas tran v_asleep find v(rail1) at=40u
meas tran v_awake find v(rail1) at=0.9u
meas tran i_sw_on find i(vkapwr2) at=40u
meas tran i_bl_awake find i(vvgnd2) at=40u
meas tran i_bl_10 find i(vvgnd3) at=40u
meas tran i_rail4 find i(vrail4) at=40u
let vrail_asleep_pct = v_asleep/vdd*100
let vrail_asleep_v = v_asleep
let vrail_awake_pct = v_awake/vdd*100
let ron_ohm = 0.05/abs(i_sw_on)
let ron_x_w_ohm_um = ron_ohm*8
let i_bleed_awake_a = abs(i_bl_awake)
let i_bleed_10pct_a = abs(i_bl_10)
let i_rail_leak_a = i_rail4
let vdd_v = vdd
let ileak_assumed_a = ileak
echo "RESULTS"
print vdd_v
print ileak_assumed_a
print vrail_awake_pct
print vrail_asleep_pct
print vrail_asleep_v
* time to 10 %, measured only where the rail did fall below it (else vrail_asleep_pct says so)
if v_asleep < 0.1*vdd
  let lim = 0.1*vdd
  meas tran t_below10 when v(rail1)=$&lim fall=1
  let t_rail_below_10pct_us = (t_below10 - 1u)*1e6
  print t_rail_below_10pct_us
end
print ron_ohm
print ron_x_w_ohm_um
print i_bleed_awake_a
print i_bleed_10pct_a
print i_rail_leak_a
.endc
.end
