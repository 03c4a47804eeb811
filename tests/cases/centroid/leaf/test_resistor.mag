magic
tech sky130A
magscale 1 2
timestamp 1798063529
<< xpolycontact >>
rect 35 832 105 1264
rect 35 0 105 432
<< xpolyres >>
rect 35 432 105 832
<< labels >>
flabel locali 35 0 105 432 0 FreeSans 2 0 0 0 r0
flabel locali 35 832 105 1264 0 FreeSans 2 0 0 0 r1
<< properties >>
string buttile_device sky130_fd_pr__res_xhigh_po
string buttile_role resistor
<< end >>
