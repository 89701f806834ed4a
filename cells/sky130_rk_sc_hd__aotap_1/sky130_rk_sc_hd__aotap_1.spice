* sky130_rk_sc_hd__aotap_1: always-on well tap (architecture 1.2).
* The n-tap ties the n-well to KAPWR and the p-tap ties the substrate to VGND; taps
* are wires, so the cell has no devices. VPWR is the row rail passing through.
.subckt sky130_rk_sc_hd__aotap_1 KAPWR VGND VPWR
.ends
