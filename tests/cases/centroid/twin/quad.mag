magic
tech sky130A
magscale 1 2
timestamp 1798063529
<< metal1 >>
rect 86 -60 132 40
rect 217 -60 263 40
rect 348 -60 394 40
rect 566 -60 612 40
rect 697 -60 743 40
rect 828 -60 874 40
rect 1046 -60 1092 40
rect 1177 -60 1223 40
rect 1308 -60 1354 40
rect 1526 -60 1572 40
rect 1657 -60 1703 40
rect 1788 -60 1834 40
<< labels >>
rlabel metal1 86 -60 132 -20 0 s
rlabel metal1 217 -60 263 -20 0 ga
rlabel metal1 348 -60 394 -20 0 da
rlabel metal1 566 -60 612 -20 0 s
rlabel metal1 697 -60 743 -20 0 gb
rlabel metal1 828 -60 874 -20 0 db
rlabel metal1 1046 -60 1092 -20 0 s
rlabel metal1 1177 -60 1223 -20 0 gb
rlabel metal1 1308 -60 1354 -20 0 db
rlabel metal1 1526 -60 1572 -20 0 s
rlabel metal1 1657 -60 1703 -20 0 ga
rlabel metal1 1788 -60 1834 -20 0 da
use nfet_unit u_0
timestamp 1798063529
transform 1 0 0 0 1 0
box 80 0 400 600
use nfet_unit u_1
timestamp 1798063529
transform 1 0 480 0 1 0
box 80 0 400 600
use nfet_unit u_2
timestamp 1798063529
transform 1 0 960 0 1 0
box 80 0 400 600
use nfet_unit u_3
timestamp 1798063529
transform 1 0 1440 0 1 0
box 80 0 400 600
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
