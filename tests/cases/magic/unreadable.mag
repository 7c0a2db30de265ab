magic
tech nokit
magscale 1 2
<< metal2 >>
rect 0 0 zz 20000
<< end >>
