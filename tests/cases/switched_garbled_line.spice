* Test input for rekeep.switched (hand-written): a line that is no device the reader knows
* (a mutual inductance) inside the cell; the reader must stop at it.
.subckt sky130_rk_sc_hd__rdfxtp_1 CLK D SAVE RESTORE KAPWR VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
K1 L1 L2 0.9
.ends
