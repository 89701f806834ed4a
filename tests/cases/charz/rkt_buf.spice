* rkt_buf test buffer
.subckt rkt_buf A X VGND VNB VPB VPWR
xn1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* A wide first pfet makes the two states leak apart.
xp1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15
* An output cycle's internal energy is about C V^2 of this node.
cmid mid VGND 50f
xn2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp2 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends rkt_buf
