magic
tech sky130A
magscale 1 2
timestamp 0
<< mvndiff >>
rect 0 0 60 1000
rect 360 0 420 1000
<< mvnfet >>
rect 60 0 360 1000
<< mvndc >>
rect 12 12 46 988
rect 374 12 408 988
<< poly >>
rect 60 -30 360 0
rect 60 1000 360 1110
<< pc >>
rect 70 1060 350 1094
<< locali >>
rect 12 -4 46 1004
rect 374 -4 408 1004
rect 70 1044 350 1110
<< viali >>
rect 12 20 46 980
rect 374 20 408 980
rect 80 1060 340 1094
<< metal1 >>
rect -3 8 61 992
rect 359 8 423 992
rect 68 1050 352 1130
<< end >>
