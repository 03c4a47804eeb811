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
rect 2486 -60 2532 40
rect 2617 -60 2663 40
rect 2748 -60 2794 40
rect 2966 -60 3012 40
rect 3097 -60 3143 40
rect 3228 -60 3274 40
rect 3446 -60 3492 40
rect 3577 -60 3623 40
rect 3708 -60 3754 40
rect 3926 -60 3972 40
rect 4057 -60 4103 40
rect 4188 -60 4234 40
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
rlabel metal1 2486 -60 2532 -20 0 s
rlabel metal1 2617 -60 2663 -20 0 gc
rlabel metal1 2748 -60 2794 -20 0 dc
rlabel metal1 2966 -60 3012 -20 0 s
rlabel metal1 3097 -60 3143 -20 0 gd
rlabel metal1 3228 -60 3274 -20 0 dd
rlabel metal1 3446 -60 3492 -20 0 s
rlabel metal1 3577 -60 3623 -20 0 gd
rlabel metal1 3708 -60 3754 -20 0 dd
rlabel metal1 3926 -60 3972 -20 0 s
rlabel metal1 4057 -60 4103 -20 0 gc
rlabel metal1 4188 -60 4234 -20 0 dc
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
use nfet_unit u_4
timestamp 1798063529
transform 1 0 2400 0 1 0
box 80 0 400 600
use nfet_unit u_5
timestamp 1798063529
transform 1 0 2880 0 1 0
box 80 0 400 600
use nfet_unit u_6
timestamp 1798063529
transform 1 0 3360 0 1 0
box 80 0 400 600
use nfet_unit u_7
timestamp 1798063529
transform 1 0 3840 0 1 0
box 80 0 400 600
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
