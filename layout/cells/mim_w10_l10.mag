magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect -150 -150 2150 2150
<< mimcap >>
rect 0 0 2000 2000
<< mimcc >>
rect 100 100 1900 1900
<< metal4 >>
rect 60 60 1940 1940
<< end >>
