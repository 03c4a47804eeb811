magic
tech sky130A
timestamp 1798063529
<< metal3 >>
rect 46 46 274 274
rect 50 0 90 46
<< mimcap >>
rect 60 252 260 260
rect 60 68 68 252
rect 252 68 260 252
rect 60 60 260 68
<< mimcapcontact >>
rect 68 68 252 252
<< metal4 >>
rect 60 252 260 260
rect 60 68 68 252
rect 252 68 260 252
rect 60 60 260 68
rect 200 0 240 60
<< labels >>
flabel metal3 50 0 90 46 0 FreeSans 1 0 0 0 bot
flabel metal4 200 0 240 68 0 FreeSans 1 0 0 0 top
<< properties >>
string buttile_device sky130_fd_pr__cap_mim_m3_1
string buttile_role capacitor
<< end >>
