magic
tech sky130A
magscale 1 2
timestamp 1798063529
<< checkpaint >>
rect -1120 1764 1600 1860
rect -1168 1760 1648 1764
rect -1180 -1160 1660 1760
rect -1174 -1260 1654 -1160
<< nmoslvt >>
rect 140 100 340 500
<< ndiff >>
rect 80 488 140 500
rect 80 112 92 488
rect 126 112 140 488
rect 80 100 140 112
rect 340 488 400 500
rect 340 112 354 488
rect 388 112 400 488
rect 340 100 400 112
<< ndiffc >>
rect 92 112 126 488
rect 354 112 388 488
<< poly >>
rect 140 584 340 600
rect 140 550 160 584
rect 320 550 340 584
rect 140 500 340 550
rect 140 70 340 100
<< polycont >>
rect 160 550 320 584
<< loca