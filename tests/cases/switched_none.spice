* rdfxtp_1 with every device on KAPWR, so no switched node
.subckt sky130_rk_sc_hd__rdfxtp_1 CLK D SAVE RESTORE KAPWR VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Q D KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 n CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 KAPWR CLK n VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
