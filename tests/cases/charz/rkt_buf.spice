* rkt_buf: a test buffer for the characteriser's tests (tests/test_charz.py), written by
* hand: two inverters with 50 fF drawn on the node between them, so that the internal
* energy of an output cycle is about C V^2 of that node. The first pfet is wide, so that
* the two states leak apart. Units: microns.
.subckt rkt_buf A X VGND VNB VPB VPWR
xn1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15
cmid mid VGND 50f
xn2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp2 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends rkt_buf
