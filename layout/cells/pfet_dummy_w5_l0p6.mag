magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 -66 306 1066
<< mvpdiff >>
rect 0 0 60 1000
rect 180 0 240 1000
<< mvpfet >>
rect 60 0 180 1000
<< mvpdc >>
rect 12 12 46 988
rect 194 12 228 988
<< poly >>
rect 60 -30 180 0
rect 60 1000 180 1110
<< pc >>
rect 70 1060 170 1094
<< locali >>
rect 12 -4 46 1004
rect 194 -4 228 1004
rect 70 1044 170 1110
<< viali >>
rect 12 20 46 980
rect 194 20 228 980
rect 80 1060 160 1094
<< metal1 >>
rect -3 8 61 1130
rect 179 8 243 1130
rect -3 1050 243 1130
<< end >>
