* sky130_rk_sc_hd__hdrsw_1: x1 (trickle) header switch, KAPWR to VIRTPWR. Hand-written schematic.
* SLEEP high: switch off, bleeder on (rail to VGND). SLEEP low: switch on, bleeder off.
* SLEEPOUT rises two gate delays after SLEEP rises; falls only when sleep_b is high (switch driven on)
* AND the rail detector has seen VIRTPWR rise near full rail (architecture 1.3, review L4, issue case 1).
* Every gate is on KAPWR (pfet source KAPWR, nfet source VGND); pfet body VPB, nfet body VNB.
* VPWR is a pass-through port (the row's met1 rail): it touches no device.
* Units: microns. 17 devices plus 8 switch fingers.
*
* Sizes, and why (figures: combined sky130.lib.spice; benches/hdrsw_1_bleeder.sp, hdrsw_1_detector.sp):
* - switch: 8 fingers pfet_01v8_hvt w=1.0 l=0.15 (8 um). Ron at |VDS| = 50 mV: 729 ohm at ss (1.60 V,
*   100 C), 537 ohm at tt (5.83 and 4.29 kohm*um); Ion 85 uA/um (ss), 134 uA/um (tt), so one x1 bounds
*   its in-rush near 0.7 mA (ss) / 1.1 mA (tt). The low end of 8 to 10 um because x1 is the trickle
*   stage; an even count puts KAPWR on both outer diffusions and 4 shared drains on VIRTPWR; x4 = 32.
*   The block's x1 width comes from the sizing study (architecture 4.2).
* - driver: inv1 p 0.65 n 0.65 (loads: inv2, the bias stack's two long gates, the NAND); inv2 p 1.0
*   n 0.65 (8 um of switch gate plus the bleeder gate).
* - bleeder: nfet w=0.42 l=2, gate = switch gate, on while asleep: sinks 4.1 uA (ss) / 8.4 uA (tt) with
*   the rail at 10 % of VDD, against an assumed 50 nA into the rail; 2.5 pA (ss) while awake.
* - detector, 6 devices, a Schmitt trigger referenced to KAPWR - Vtn: the feedback nfet xfb holds det_ref
*   at KAPWR - Vtn less a small overdrive set by the weak bias stack (2 x nfet 0.42/2, enabled by
*   sleep_b), so xdetn (gate VIRTPWR, source det_ref) conducts only as VIRTPWR nears KAPWR; xdetn and xfb
*   are nfets at one source voltage, so their Vt cancels and the threshold tracks KAPWR across corners.
*   The weak keeper xkeep (pfet_hvt 0.42/2, gated by railgood) holds det high until xdetn beats it; then
*   xfb and xkeep turn off and det snaps low. xdetp (gate VIRTPWR) resets det while the rail is low and
*   sets the falling threshold. Rising threshold 89.4 % (tt) and 90.7 % (ss) of VDD, falling 47 %. The
*   keeper may be about 2x stronger and the detector still fires; no static current awake or asleep.
* - railgood inverter 0.42/0.42; SLEEPOUT = NAND2(sleep_b, railgood), its sleep_b pfet 1.0 (the
*   SLEEP -> SLEEPOUT rise path), railgood pfet 0.42, nfets 0.65.

.subckt sky130_rk_sc_hd__hdrsw_1 SLEEP SLEEPOUT KAPWR VIRTPWR VGND VNB VPB VPWR

* gate driver: SLEEP -> sleep_b -> gate (gate high = switch off)
xinv1p sleep_b SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
xinv1n sleep_b SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xinv2p gate sleep_b KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xinv2n gate sleep_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* header switch: 8 fingers, source KAPWR, drain VIRTPWR, body VPB
xsw0 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw1 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw2 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw3 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw4 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw5 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw6 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xsw7 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* rail bleeder: on while asleep
xbleed VIRTPWR gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=2

* rail detector: det high = rail not good
xdetp det VIRTPWR KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xkeep det railgood KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2
xdetn det VIRTPWR det_ref VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xfb KAPWR det det_ref VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xbiasa det_ref sleep_b bias_m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=2
xbiasb bias_m sleep_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=2
xrgp railgood det KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xrgn railgood det VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* SLEEPOUT = NAND2(sleep_b, railgood)
xndpa SLEEPOUT sleep_b KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xndpb SLEEPOUT railgood KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xndna SLEEPOUT sleep_b nand_m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xndnb nand_m railgood VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.ends sky130_rk_sc_hd__hdrsw_1
