magic
tech sky130A
magscale 1 2
timestamp 1798071155
<< checkpaint >>
rect -1260 -1260 1460 1460
<< psubdiff >>
rect 0 117 200 200
rect 0 83 83 117
rect 117 83 200 117
rect 0 0 200 83
<< psubdiffcont >>
rect 83 83 117 117
<< locali >>
rect 0 117 200 200
rect 0 83 83 117
rect 117 83 200 117
rect 0 0 200 83
<< viali >>
rect 83 83 117 117
<< metal1 >>
rect 0 117 200 200
rect 0 83 83 117
rect 117 83 200 117
rect 0 0 200 83
<< labels >>
flabel metal1 0 0 200 200 0 FreeSans 2 0 0 0 T
<< properties >>
string buttile_role ring
string buttile_size 1 1
<< end >>
