magic
tech sky130A
magscale 1 2
timestamp 1798063529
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
<< locali >>
rect 144 550 160 584
rect 320 550 336 584
rect 92 488 126 504
rect 92 96 126 112
rect 354 488 388 504
rect 354 96 388 112
<< viali >>
rect 223 550 257 584
rect 92 112 126 488
rect 354 112 388 488
<< metal1 >>
rect 217 584 263 596
rect 217 550 223 584
rect 257 550 263 584
rect 86 488 132 500
rect 86 112 92 488
rect 126 112 132 488
rect 86 0 132 112
rect 217 0 263 550
rect 348 488 394 500
rect 348 112 354 488
rect 388 112 394 488
rect 348 0 394 112
rect 560 0 600 600
<< labels >>
flabel metal1 86 0 132 500 0 FreeSans 2 0 0 0 S
flabel metal1 348 0 394 500 0 FreeSans 2 0 0 0 D
flabel metal1 217 0 263 596 0 FreeSans 2 0 0 0 G
<< end >>
