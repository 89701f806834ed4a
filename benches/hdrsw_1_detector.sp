hdrsw_1 detector: rail-good thresholds on slow VIRTPWR ramps, SLEEP -> SLEEPOUT delays
* sky130_rk_sc_hd__hdrsw_1 alone; KAPWR ideal; VIRTPWR forced by a source (the switch's own current flows
* into it while on). SLEEPOUT loaded by 10 fF (a next stage's SLEEP pin plus wire). SLEEP edges 50 ps 0-100 %.
* 0-5 ns, rail at VDD: SLEEP pulses high 1-3 ns (t_sleepout_rise_ps, t_sleepout_fall_ps; 1 ps steps).
* 1-11 us, SLEEP low: VIRTPWR VDD -> 0, SLEEPOUT rises at the falling threshold (vrail_bad_pct).
* 12-13 us asleep; SLEEP falls at 13 us; 14-24 us: VIRTPWR 0 -> VDD, SLEEPOUT falls at the rising
* threshold (vrail_good_pct). Thresholds are read on the 50 % crossing of SLEEPOUT.
* Check: sleepout_awake_rail0_v, SLEEPOUT at 13.9 us (awake, rail still 0), must read VDD.
* Run by signoff at both corners (it sets vdd, the temperature and the models, and puts in the
* extracted cell): signoff sim signoff/rekeep.toml hdrsw1_detector; add --schematic for the hand-written
* netlist. Standalone at tt: ngspice -b benches/hdrsw_1_detector.sp from the project root (the .lib and .include below).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/sky130_rk_sc_hd__hdrsw_1/sky130_rk_sc_hd__hdrsw_1.spice
.param vdd=1.8
.csparam vdd={vdd}

vkapwr kapwr 0 {vdd}
vvgnd vgnd 0 0
vsleep sleep 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 12u 0 12.00005u {vdd} 13u {vdd} 13.00005u 0)
vrail virtpwr 0 pwl(0 {vdd} 1u {vdd} 11u 0 14u 0 24u {vdd} 25u {vdd})
xdut sleep sleepout kapwr virtpwr vgnd vgnd kapwr virtpwr sky130_rk_sc_hd__hdrsw_1
cload sleepout 0 10f

.control
set num_threads=1
let half = vdd/2
tran 1p 5n
meas tran t_rise trig v(sleep) val=$&half rise=1 targ v(sleepout) val=$&half rise=1
meas tran t_fall trig v(sleep) val=$&half fall=1 targ v(sleepout) val=$&half fall=1
let t_sleepout_rise_ps = t_rise*1e12
let t_sleepout_fall_ps = t_fall*1e12
echo "RESULTS"
print vdd
print t_sleepout_rise_ps t_sleepout_fall_ps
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
let sleepout_awake_rail0_v = v_so_rail0
let sleepout_awake_rail0_pct = v_so_rail0/vdd*100
print sleepout_awake_rail0_v
print sleepout_awake_rail0_pct
.endc
.end
