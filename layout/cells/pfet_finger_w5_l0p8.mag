magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 -66 346 1066
<< mvpdiff >>
rect 0 0 60 1000
rect 220 0 280 1000
<< mvpfet >>
rect 60 0 220 1000
<< mvpdc >>
rect 12 12 46 988
rect 234 12 268 988
<< poly >>
rect 60 -30 220 0
rect 60 1000 220 1110
<< pc >>
rect 70 1060 210 1094
<< locali >>
rect 12 -4 46 1004
rect 234 -4 268 1004
rect 70 1044 210 1110
<< viali >>
rect 12 20 46 980
rect 234 20 268 980
rect 80 1060 200 1094
<< metal1 >>
rect -3 8 61 992
rect 219 8 283 992
rect 68 1050 212 1130
<< end >>
