magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -66 -66 586 1066
<< mvpdiff >>
rect 0 0 60 1000
rect 460 0 520 1000
<< mvpfet >>
rect 60 0 460 1000
<< mvpdc >>
rect 12 12 46 988
rect 474 12 508 988
<< poly >>
rect 60 -30 460 0
rect 60 1000 460 1110
<< pc >>
rect 70 1060 450 1094
<< locali >>
rect 12 -4 46 1004
rect 474 -4 508 1004
rect 70 1044 450 1110
<< viali >>
rect 12 20 46 980
rect 474 20 508 980
rect 80 1060 440 1094
<< metal1 >>
rect -3 8 61 1130
rect 459 8 523 1130
rect -3 1050 523 1130
<< end >>
