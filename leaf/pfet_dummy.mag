magic
tech sky130A
timestamp 1798063529
<< checkpaint >>
rect -630 -630 870 950
<< nwell >>
rect 0 0 240 320
<< pmoslvt >>
rect 70 50 170 250
<< pdiff >>
rect 40 244 70 250
rect 40 56 46 244
rect 63 56 70 244
rect 40 50 70 56
rect 170 244 200 250
rect 170 56 177 244
rect 194 56 200 244
rect 170 50 200 56
<< pdiffc >>
rect 46 56 63 244
rect 177 56 194 244
<< poly >>
rect 70 292 170 300
rect 70 275 80 292
rect 160 275 170 292
rect 70 250 170 275
rect 70 35 170 50
<< polycont >>
rect 80 275 160 292
<< locali >>
rect 46 275 80 292
rect 160 275 194 292
rect 46 244 63 275
rect 46 48 63 56
rect 177 244 194 275
rect 177 48 194 56
<< viali >>
rect 46 56 63 244
<< metal1 >>
rect 43 244 66 250
rect 43 56 46 244
rect 63 56 66 244
rect 43 0 66 56
<< labels >>
flabel metal1 43 0 66 250 0 FreeSans 1 0 0 0 T
<< properties >>
string buttile_device sky130_fd_pr__pfet_01v8_lvt
string buttile_l 1
string buttile_role dummy
string buttile_size 2.4 3.2
string buttile_w 2
<< end >>
