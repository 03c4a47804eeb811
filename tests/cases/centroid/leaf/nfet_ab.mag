magic
tech sky130A
magscale 1 2
timestamp 1798063529
<< nmoslvt >>
rect 140 100 340 500
rect 620 100 820 500
<< ndiff >>
rect 80 488 140 500
rect 80 112 92 488
rect 126 112 140 488
rect 80 100 140 112
rect 340 488 400 500
rect 340 112 354 488
rect 388 112 400 488
rect 340 100 400 112
rect 560 488 620 500
rect 560 112 572 488
rect 606 112 620 488
rect 560 100 620 112
rect 820 488 880 500
rect 820 112 834 488
rect 868 112 880 488
rect 820 100 880 112
<< ndiffc >>
rect 92 112 126 488
rect 354 112 388 488
rect 572 112 606 488
rect 834 112 868 488
<< poly >>
rect 140 584 340 600
rect 140 550 160 584
rect 320 550 340 584
rect 140 500 340 550
rect 140 70 340 100
rect 620 584 820 600
rect 620 550 640 584
rect 800 550 820 584
rect 620 500 820 550
rect 620 70 820 100
<< polycont >>
rect 160 550 320 584
rect 640 550 800 584
<< locali >>
rect 144 550 160 584
rect 320 550 336 584
rect 92 488 126 504
rect 92 96 126 112
rect 354 488 388 504
rect 354 96 388 112
rect 624 550 640 584
rect 800 550 816 584
rect 572 488 606 504
rect 572 96 606 112
rect 834 488 868 504
rect 834 96 868 112
<< viali >>
rect 223 550 257 584
rect 92 112 126 488
rect 354 112 388 488
rect 703 550 737 584
rect 572 112 606 488
rect 834 112 868 488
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
rect 697 584 743 596
rect 697 550 703 584
rect 737 550 743 584
rect 566 488 612 500
rect 566 112 572 488
rect 606 112 612 488
rect 566 0 612 112
rect 697 0 743 550
rect 828 488 874 500
rect 828 112 834 488
rect 868 112 874 488
rect 828 0 874 112
<< labels >>
flabel metal1 86 0 132 500 0 FreeSans 2 0 0 0 SA
flabel metal1 348 0 394 500 0 FreeSans 2 0 0 0 DA
flabel metal1 217 0 263 596 0 FreeSans 2 0 0 0 GA
flabel metal1 566 0 612 500 0 FreeSans 2 0 0 0 SB
flabel metal1 828 0 874 500 0 FreeSans 2 0 0 0 DB
flabel metal1 697 0 743 596 0 FreeSans 2 0 0 0 GB
<< end >>
