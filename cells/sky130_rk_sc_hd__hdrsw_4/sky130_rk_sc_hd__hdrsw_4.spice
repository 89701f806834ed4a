* sky130_rk_sc_hd__hdrsw_4: x4 header switch, KAPWR to VIRTPWR

* VPWR is the row rail passing through; no device touches it
.subckt sky130_rk_sc_hd__hdrsw_4 SLEEP SLEEPOUT KAPWR VIRTPWR VGND VNB VPB VPWR

* gate driver, SLEEP to sleep_b to gate
xinv1p sleep_b SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
xinv1n sleep_b SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xinv2p gate sleep_b KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xinv2n gate sleep_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* header switch, 32 fingers
xsw0 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw1 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw2 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw3 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw4 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw5 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw6 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw7 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw8 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw9 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw10 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw11 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw12 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw13 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw14 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw15 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw16 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw17 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw18 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw19 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw20 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw21 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw22 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw23 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw24 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw25 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw26 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw27 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw28 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw29 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw30 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw31 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* rail bleeder, on while asleep
xbleed VIRTPWR gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4

* rail detector and railgood inverter
xdetp det VIRTPWR KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xkeep det railgood KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2
xdetn det VIRTPWR det_ref VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.39
xfba KAPWR det det_ref VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.4
xfbb KAPWR det det_ref VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.4
xbiasa det_ref sleep_b bias_m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=2
xbiasb bias_m sleep_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=2
xrgp railgood det KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xrgn railgood det VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* SLEEPOUT NAND2 of sleep_b and railgood
xndpa SLEEPOUT sleep_b KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xndpb SLEEPOUT railgood KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xndna SLEEPOUT sleep_b nand_m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xndnb nand_m railgood VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.ends sky130_rk_sc_hd__hdrsw_4
