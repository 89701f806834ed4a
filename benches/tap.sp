aotap_1 supply isolation: KAPWR at vdd, VPWR collapsed to 0 V, VGND at 0 V

* tap with KAPWR at vdd, the others at 0 V
Xtap kapwr vgnd vpwr sky130_rk_sc_hd__aotap_1
Vkapwr kapwr 0 {vdd}
Vvpwr vpwr 0 0
Vvgnd vgnd 0 0

.control
set num_threads=1
echo "aotap_1: operating point"
op

* print the current drawn from each held supply
let i_kapwr = abs(i(Vkapwr))
let i_vpwr = abs(i(Vvpwr))
echo "tap_kapwr_current_a = $&i_kapwr"
echo "tap_vpwr_current_a = $&i_vpwr"
quit
.endc
.end
