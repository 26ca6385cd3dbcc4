magic
tech sky130A
magscale 1 2
timestamp 0
<< mvndiff >>
rect 0 0 60 1000
rect 660 0 720 1000
<< mvnfet >>
rect 60 0 660 1000
<< mvndc >>
rect 12 12 46 988
rect 674 12 708 988
<< poly >>
rect 60 -30 660 0
rect 60 1000 660 1110
<< pc >>
rect 70 1060 650 1094
<< locali >>
rect 12 -4 46 1004
rect 674 -4 708 1004
rect 70 1044 650 1110
<< viali >>
rect 12 20 46 980
rect 674 20 708 980
rect 80 1060 640 1094
<< metal1 >>
rect -3 8 61 1130
rect 659 8 723 1130
rect -3 1050 723 1130
<< end >>
