magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 -66 986 1066
<< mvpdiff >>
rect 0 0 60 1000
rect 860 0 920 1000
<< mvpfet >>
rect 60 0 860 1000
<< mvpdc >>
rect 12 12 46 988
rect 874 12 908 988
<< poly >>
rect 60 -30 860 0
rect 60 1000 860 1110
<< pc >>
rect 70 1060 850 1094
<< locali >>
rect 12 -4 46 1004
rect 874 -4 908 1004
rect 70 1044 850 1110
<< viali >>
rect 12 20 46 980
rect 874 20 908 980
rect 80 1060 840 1094
<< metal1 >>
rect -3 8 61 992
rect 859 8 923 992
rect 68 1050 852 1130
<< end >>
