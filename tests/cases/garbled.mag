magic, or so it says
tech sky130A
magscale 1 2
<< metal1 >>
rect 0 -48 92 48
<< end >>
