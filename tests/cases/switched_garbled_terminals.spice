* rdfxtp_1 with an nfet missing its body terminal
.subckt sky130_rk_sc_hd__rdfxtp_1 CLK D SAVE RESTORE KAPWR VGND VNB VPB VPWR Q
X0 Q D VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
