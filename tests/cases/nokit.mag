magic
tech nokit
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -48 92 48
<< end >>
