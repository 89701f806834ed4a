magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -48 92 48
rect 1 2 three 4
<< end >>
