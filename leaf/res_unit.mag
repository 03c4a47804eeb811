magic
tech sky130A
magscale 1 2
timestamp 1798071331
<< xpolycontact >>
rect 21 874 591 1306
rect 21 40 591 472
<< xpolyres >>
rect 21 472 591 874
<< viali >>
rect 72 886 540 1294
rect 72 52 540 460
<< metal1 >>
rect 60 1294 552 1346
rect 60 886 72 1294
rect 540 886 552 1294
rect 60 874 552 886
rect 60 460 552 472
rect 60 52 72 460
rect 540 52 552 460
rect 60 0 552 52
<< labels >>
flabel metal1 60 0 552 472 0 FreeSans 2 0 0 0 R0
flabel metal1 60 874 552 1346 0 FreeSans 2 0 0 0 R1
<< properties >>
string buttile_device sky130_fd_pr__res_xhigh_po_2p85
string buttile_l 2.17
string buttile_role resistor
string buttile_size 3.06 6.73
string buttile_w 2.85
<< end >>
