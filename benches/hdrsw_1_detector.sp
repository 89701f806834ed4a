hdrsw_1 detector: rail-good thresholds on slow VIRTPWR ramps, SLEEP to SLEEPOUT delays

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/sky130_rk_sc_hd__hdrsw_1/sky130_rk_sc_hd__hdrsw_1.spice
.param vdd=1.8
.csparam vdd={vdd}

vkapwr kapwr 0 {vdd}
vvgnd vgnd 0 0

* pulse SLEEP at 1 ns, then hold it high from 12 to 13 us
vsleep sleep 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 12u 0 12.00005u {vdd} 13u {vdd} 13.00005u 0)

* ramp VIRTPWR down from 1 to 11 us and up from 14 to 24 us
vrail virtpwr 0 pwl(0 {vdd} 1u {vdd} 11u 0 14u 0 24u {vdd} 25u {vdd})

* cell under test, SLEEPOUT loaded as by a next stage
xdut sleep sleepout kapwr virtpwr vgnd vgnd kapwr virtpwr sky130_rk_sc_hd__hdrsw_1
cload sleepout 0 10f

.control
set num_threads=1
let half = vdd/2

* time SLEEP to SLEEPOUT with the rail up
echo "hdrsw_1 detector: SLEEP to SLEEPOUT delays"
tran 1p 5n
meas tran t_rise trig v(sleep) val=$&half rise=1 targ v(sleepout) val=$&half rise=1
meas tran t_fall trig v(sleep) val=$&half fall=1 targ v(sleepout) val=$&half fall=1
let t_sleepout_rise_ps = t_rise*1e12
let t_sleepout_fall_ps = t_fall*1e12
echo "RESULTS"
print vdd
print t_sleepout_rise_ps t_sleepout_fall_ps

* read the rail where SLEEPOUT crosses half supply on the slow ramps
echo "hdrsw_1 detector: slow rail ramps"
tran 1n 25u
meas tran v_bad find v(virtpwr) when v(sleepout)=$&half rise=1 td=0.5u
meas tran v_good find v(virtpwr) when v(sleepout)=$&half fall=1 td=13.5u
meas tran v_so_rail0 find v(sleepout) at=13.9u
let vrail_good_pct = v_good/vdd*100
let vrail_bad_pct = v_bad/vdd*100
let vrail_good_v = v_good
let vrail_bad_v = v_bad
print vrail_good_pct vrail_good_v
print vrail_bad_pct vrail_bad_v

* check SLEEPOUT awake with the rail still at 0
let sleepout_awake_rail0_v = v_so_rail0
let sleepout_awake_rail0_pct = v_so_rail0/vdd*100
print sleepout_awake_rail0_v
print sleepout_awake_rail0_pct
.endc
.end
