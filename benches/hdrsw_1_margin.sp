hdrsw_1 margin: the block chain's first stage, its settled rail against its detector's threshold

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/sky130_rk_sc_hd__hdrsw_1/sky130_rk_sc_hd__hdrsw_1.spice
.param vdd=1.8
.include benches/block_domain.inc
* rforce joins the forcing source to the rail only for the threshold's ramp
.param rforce=1e15
.csparam vdd={vdd}

vkapwr kapwr 0 {vdd}
vvgnd vgnd 0 0
vawake awake 0 0
vasleep asleep 0 {vdd}

* first stage awake, the seven others of the block's chain still asleep, one rail
xb1 awake b1 kapwr rail vgnd vgnd kapwr rail sky130_rk_sc_hd__hdrsw_1
xb2 asleep b2 kapwr rail vgnd vgnd kapwr rail sky130_rk_sc_hd__hdrsw_1
xb3 asleep b3 kapwr rail vgnd vgnd kapwr rail sky130_rk_sc_hd__hdrsw_1
xb4 asleep b4 kapwr rail vgnd vgnd kapwr rail sky130_rk_sc_hd__hdrsw_1
xb5 asleep b5 kapwr rail vgnd vgnd kapwr rail sky130_rk_sc_hd__hdrsw_1
xb6 asleep b6 kapwr rail vgnd vgnd kapwr rail sky130_rk_sc_hd__hdrsw_1
xb7 asleep b7 kapwr rail vgnd vgnd kapwr rail sky130_rk_sc_hd__hdrsw_1
xb8 asleep b8 kapwr rail vgnd vgnd kapwr rail sky130_rk_sc_hd__hdrsw_1
crail rail 0 {cblock}
rwake rail 0 {rwake}
cb1 b1 0 10f

* rail forced low to reset the detector, then ramped from 80 % to VDD over 2 us
vforce force 0 pwl(0 0 100n 0 200n {0.8*vdd} 2.2u {vdd})
rforce rail force {rforce}

.control
set num_threads=1
let half = vdd/2

* settle the rail with the first stage alone on
echo "hdrsw_1 margin: operating point, first stage awake, seven asleep"
op
let settled = v(rail)/vdd*100
set settled = "$&settled"

* force the rail up slowly past the first stage's detector
echo "hdrsw_1 margin: rail ramp through the first stage's detector"
alterparam rforce=1m
reset
tran 1n 2.3u
meas tran v_good find v(rail) when v(b1)=$&half fall=1 td=150n
let first_settled_pct = $settled
let first_threshold_pct = v_good/vdd*100
let first_margin_pct = first_settled_pct - first_threshold_pct
echo "RESULTS"
print vdd
print first_settled_pct
print first_threshold_pct
print first_margin_pct
.endc
.end
