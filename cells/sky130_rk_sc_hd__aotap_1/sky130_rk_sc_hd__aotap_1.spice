* sky130_rk_sc_hd__aotap_1: always-on well tap
* no devices: the n-tap and p-tap are wires
.subckt sky130_rk_sc_hd__aotap_1 KAPWR VGND VPWR
.ends
