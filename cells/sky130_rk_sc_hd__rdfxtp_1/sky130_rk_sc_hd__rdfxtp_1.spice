* sky130_rk_sc_hd__rdfxtp_1: retention D flip-flop, rising edge, balloon latch on KAPWR

.subckt sky130_rk_sc_hd__rdfxtp_1 CLK D SAVE RESTORE KAPWR VGND VNB VPB VPWR Q

* clock inverters, clkn and clkp
xck1n clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xck1p clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xck2n clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xck2p clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* D inverter
xdn dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xdp dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master, transparent while CLK is low
xmtn dn clkn m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmtp dn clkp m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmin m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmip m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmfn1 m1 clkp mfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmfn2 mfn m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmfp1 m1 clkn mfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmfp2 mfp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave, transparent while CLK is high
xstn m2 clkp s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xstp m2 clkn s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xsin s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsip s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave feedback, cut while RESTORE is high
xsfn1 s1 restore_b sfn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsfn2 sfn1 s2 sfn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsfn3 sfn2 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsfp1 s1 RESTORE sfp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xsfp2 sfp1 s2 sfp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xsfp3 sfp2 clkp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Q inverter
xqn Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xqp Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* SAVE_B and RESTORE_B inverters on KAPWR
xsbn save_b SAVE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsbp save_b SAVE KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xrbn restore_b RESTORE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrbp restore_b RESTORE KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* balloon latch on KAPWR, feedback cut by SAVE
xbin bb b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbip bb b KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xbfn1 b save_b bfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbfn2 bfn bb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbfp1 b SAVE bfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xbfp2 bfp bb KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* save gate, s2 to b
xsvn s2 SAVE b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsvp s2 save_b b VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* restore gate, bb to s1
xrsn bb RESTORE s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrsp bb restore_b s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.ends sky130_rk_sc_hd__rdfxtp_1
