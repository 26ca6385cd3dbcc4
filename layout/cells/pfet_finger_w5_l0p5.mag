magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 -66 286 1066
<< mvpdiff >>
rect 0 0 60 1000
rect 160 0 220 1000
<< mvpfet >>
rect 60 0 160 1000
<< mvpdc >>
rect 12 12 46 988
rect 174 12 208 988
<< poly >>
rect 60 -30 160 0
rect 60 1000 160 1110
<< pc >>
rect 70 1060 150 1094
<< locali >>
rect 12 -4 46 1004
rect 174 -4 208 1004
rect 70 1044 150 1110
<< viali >>
rect 12 20 46 980
rect 174 20 208 980
rect 80 1060 140 1094
<< metal1 >>
rect -3 8 61 992
rect 159 8 223 992
rect 68 1050 152 1130
<< end >>
