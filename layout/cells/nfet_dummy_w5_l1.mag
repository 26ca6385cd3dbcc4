magic
tech sky130A
magscale 1 2
timestamp 0
<< mvndiff >>
rect 0 0 60 1000
rect 260 0 320 1000
<< mvnfet >>
rect 60 0 260 1000
<< mvndc >>
rect 12 12 46 988
rect 274 12 308 988
<< poly >>
rect 60 -30 260 0
rect 60 1000 260 1110
<< pc >>
rect 70 1060 250 1094
<< locali >>
rect 12 -4 46 1004
rect 274 -4 308 1004
rect 70 1044 250 1110
<< viali >>
rect 12 20 46 980
rect 274 20 308 980
rect 80 1060 240 1094
<< metal1 >>
rect -3 8 61 1130
rect 259 8 323 1130
rect -3 1050 323 1130
<< end >>
