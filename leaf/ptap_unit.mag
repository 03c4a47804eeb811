magic
tech sky130A
timestamp 1798063529
<< checkpaint >>
rect -610 -580 691 880
rect -601 -630 682 -580
<< psubdiff >>
rect 20 238 61 250
rect 20 62 32 238
rect 49 62 61 238
rect 20 50 61 62
<< psubdiffcont >>
rect 32 62 49 238
<< locali >>
rect 32 238 49 246
rect 32 54 49 62
<< viali >>
rect 32 62 49 238
<< metal1 >>
rect 29 238 52 244
rect 29 62 32 238
rect 49 62 52 238
rect 29 0 52 62
<< labels >>
flabel metal1 29 0 52 244 0 FreeSans 1 0 0 0 T
<< properties >>
string buttile_role tap
string buttile_size 0.8 3.2
<< end >>
