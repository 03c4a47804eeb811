magic
tech sky130A
magscale 1 2
timestamp 1798063529
<< nwell >>
rect 0 0 1920 640
<< metal1 >>
rect 86 -60 132 40
rect 217 -60 263 40
rect 348 -60 394 40
rect 566 600 612 700
rect 697 600 743 700
rect 828 600 874 700
rect 1046 600 1092 700
rect 1177 600 1223 700
rect 1308 600 1354 700
rect 1526 -60 1572 40
rect 1657 -60 1703 40
rect 1788 -60 1834 40
<< labels >>
rlabel nwell 0 0 1920 640 0 w
rlabel metal1 86 -60 132 -20 0 s
rlabel metal1 217 -60 263 -20 0 ga
rlabel metal1 348 -60 394 -20 0 da
rlabel metal1 566 660 612 700 0 s
rlabel metal1 697 660 743 700 0 gb
rlabel metal1 828 660 874 700 0 db
rlabel metal1 1046 660 1092 700 0 s
rlabel metal1 1177 660 1223 700 0 gb
rlabel metal1 1308 660 1354 700 0 db
rlabel metal1 1526 -60 1572 -20 0 s
rlabel metal1 1657 -60 1703 -20 0 ga
rlabel metal1 1788 -60 1834 -20 0 da
use pfet_unit u_0
timestamp 1798063529
transform 1 0 0 0 1 0
box 0 0 480 640
use pfet_unit u_1
timestamp 1798063529
transform 1 0 480 0 -1 640
box 0 0 480 640
use pfet_unit u_2
timestamp 1798063529
transform 1 0 960 0 -1 640
box 0 0 480 640
use pfet_unit u_3
timestamp 1798063529
transform 1 0 1440 0 1 0
box 0 0 480 640
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
