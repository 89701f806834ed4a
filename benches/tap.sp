aotap_1 supply isolation: KAPWR at vdd, VPWR collapsed to 0 V, VGND at 0 V
* The tap ties the n-well to KAPWR and the substrate to VGND; it must tie KAPWR to
* neither the switched rail nor ground (design review O1). The current drawn from each
* supply with the others held is printed in amperes; a short shows as milliamperes.

Xtap kapwr vgnd vpwr sky130_rk_sc_hd__aotap_1
Vkapwr kapwr 0 {vdd}
Vvpwr vpwr 0 0
Vvgnd vgnd 0 0
.control
set num_threads=1
op
let i_kapwr = abs(i(Vkapwr))
let i_vpwr = abs(i(Vvpwr))
echo "tap_kapwr_current_a = $&i_kapwr"
echo "tap_vpwr_current_a = $&i_vpwr"
quit
.endc
.end
