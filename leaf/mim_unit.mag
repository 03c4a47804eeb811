magic
tech sky130A
timestamp 1798071267
<< metal3 >>
rect 0 0 3084 3084
<< mimcap >>
rect 42 3034 3042 3042
rect 42 50 50 3034
rect 3034 50 3042 3034
rect 42 42 3042 50
<< mimcapcontact >>
rect 50 50 3034 3034
<< metal4 >>
rect 42 3034 3042 3042
rect 42 50 50 3034
rect 3034 50 3042 3034
rect 42 42 3042 50
rect 1492 0 1592 42
<< labels >>
flabel metal4 1492 0 1592 42 0 FreeSans 8 0 0 0 T
flabel metal3 0 0 3084 3084 0 FreeSans 8 0 0 0 B
<< properties >>
string buttile_device sky130_fd_pr__cap_mim_m3_1
string buttile_dummy mim_dummy
string buttile_l 30
string buttile_role capacitor
string buttile_size 30.84 30.84
string buttile_w 30
<< end >>
