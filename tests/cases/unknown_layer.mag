magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -48 92 48
<< nolayer >>
rect 0 100 92 200
<< end >>
