magic
tech sky130A
magscale 1 2
timestamp 1798071267
<< metal3 >>
rect 0 3284 6168 6168
rect 0 2884 6100 3284
rect 6164 2884 6168 3284
rect 0 0 6168 2884
<< via3 >>
rect 6100 2884 6164 3284
<< mimcap >>
rect 84 6068 6084 6084
rect 84 100 100 6068
rect 6068 100 6084 6068
rect 84 84 6084 100
<< mimcapcontact >>
rect 100 100 6068 6068
<< metal4 >>
rect 84 6068 6084 6084
rect 84 100 100 6068
rect 6068 3285 6084 6068
rect 6068 3284 6168 3285
rect 6068 2884 6100 3284
rect 6164 2884 6168 3284
rect 6068 2883 6168 2884
rect 6068 100 6084 2883
rect 84 84 6084 100
<< labels >>
flabel metal3 0 0 6168 6168 0 FreeSans 16 0 0 0 B
<< properties >>
string buttile_device sky130_fd_pr__cap_mim_m3_1
string buttile_l 30
string buttile_role capdummy
string buttile_size 30.84 30.84
string buttile_w 30
<< end >>
