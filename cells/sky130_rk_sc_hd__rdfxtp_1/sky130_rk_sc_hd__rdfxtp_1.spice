* sky130_rk_sc_hd__rdfxtp_1: retention D flip-flop, rising edge, balloon latch on KAPWR. Hand-written schematic.
* Master-slave flop on VPWR (as the kit's dfxtp_1: D inverter, transmission gates, clocked feedback),
* its slave node s1 saved into and restored from a balloon latch on KAPWR (architecture 1.3).
*   SAVE high:    s2 -> b through a transmission gate, the balloon's own feedback cut: b = ~Q.
*   RESTORE high: bb -> s1 through a transmission gate, the slave's own feedback cut: s1 = Q.
* Every device whose gate or supply is a balloon net (b, bb, SAVE_B, RESTORE_B) sits on KAPWR, and every
* gate that touches the balloon is driven by SAVE, SAVE_B, RESTORE or RESTORE_B, which never collapse.
* Protocol (Liberty, Verilog, datasheet): CLK low and stable during SAVE and RESTORE; SAVE low before
* SLEEP rises; RESTORE only after the switched rail is back; never SAVE and RESTORE together.
* pfets pfet_01v8_hvt (body VPB, the KAPWR n-well in the switched domain), nfets nfet_01v8 (body VNB).
* Units: microns. 40 devices: 26 on VPWR (the flop), 14 on KAPWR (the balloon and its controls).
*
* Sizes, and why:
* - CLK inverter n 0.42 p 0.42: smaller than dfrtp_1's (n 0.42, p 0.64), so the CLK pin loads one small
*   inverter (design review B4: target 0.9 of dfrtp_1's pin capacitance); the second clock inverter
*   (n 0.42, p 0.42) drives clkp (four clocked gates) and restores the edge.
* - the flop's storage devices are minimum (0.42), its Q inverter n 0.65 p 1.0 as dfxtp_1's.
* - balloon: minimum devices (n 0.42, p 0.42 hvt); its feedback is cut while SAVE is high, so the write
*   through the save gate is not a ratioed fight and holds over mismatch.

.subckt sky130_rk_sc_hd__rdfxtp_1 CLK D SAVE RESTORE KAPWR VGND VNB VPB VPWR Q

* clock: clkn = ~CLK, clkp = CLK
xck1n clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xck1p clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xck2n clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xck2p clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* D input inverter: dn = ~D
xdn dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xdp dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master: transparent while CLK is low (m1 = ~D, m2 = D), holds while CLK is high
xmtn dn clkn m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmtp dn clkp m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmin m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmip m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmfn1 m1 clkp mfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmfn2 mfn m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmfp1 m1 clkn mfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xmfp2 mfp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave: transparent while CLK is high (s1 = D, s2 = ~D); holds while CLK is low and RESTORE is low
* (feedback stack, s1 to the rail: the RESTORE cut, the data device, the clocked device)
xstn m2 clkp s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xstp m2 clkn s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xsin s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsip s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xsfn1 s1 restore_b sfn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsfn2 sfn1 s2 sfn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsfn3 sfn2 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsfp1 s1 RESTORE sfp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xsfp2 sfp1 s2 sfp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xsfp3 sfp2 clkp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output: Q = ~s2
xqn Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xqp Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* balloon controls on KAPWR
xsbn save_b SAVE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsbp save_b SAVE KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xrbn restore_b RESTORE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrbp restore_b RESTORE KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* balloon latch on KAPWR: bb = ~b; b = ~bb while SAVE is low
xbin bb b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbip bb b KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xbfn1 b save_b bfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbfn2 bfn bb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbfp1 b SAVE bfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xbfp2 bfp bb KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* save gate: s2 -> b while SAVE is high
xsvn s2 SAVE b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsvp s2 save_b b VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* restore gate: bb -> s1 while RESTORE is high
xrsn bb RESTORE s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrsp bb restore_b s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.ends sky130_rk_sc_hd__rdfxtp_1
