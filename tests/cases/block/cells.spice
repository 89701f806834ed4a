* cells: .subckt ports of the masters of clean.v
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
.ends
.subckt sky130_rk_sc_hd__rdfxtp_1 CLK D SAVE RESTORE KAPWR VGND VNB VPB VPWR Q
.ends
.subckt sky130_rk_sc_hd__hdrsw_1 SLEEP SLEEPOUT KAPWR VIRTPWR VGND VNB
+ VPB VPWR
.ends
.subckt sky130_rk_sc_hd__aotap_1 KAPWR VGND VPWR
.ends
