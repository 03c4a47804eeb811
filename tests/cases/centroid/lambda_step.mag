magic
tech sky130A
timestamp 1798063529
<< metal1 >>
rect 43 -30 66 20
rect 109 -30 132 20
rect 174 -30 197 20
rect 283 -30 306 20
rect 349 -30 372 20
rect 414 -30 437 20
rect 523 -30 546 20
rect 589 -30 612 20
rect 654 -30 677 20
rect 764 -30 787 20
rect 830 -30 853 20
rect 895 -30 918 20
<< labels >>
rlabel metal1 43 -30 66 -10 0 s
rlabel metal1 109 -30 132 -10 0 ga
rlabel metal1 174 -30 197 -10 0 da
rlabel metal1 283 -30 306 -10 0 s
rlabel metal1 349 -30 372 -10 0 gb
rlabel metal1 414 -30 437 -10 0 db
rlabel metal1 523 -30 546 -10 0 s
rlabel metal1 589 -30 612 -10 0 gb
rlabel metal1 654 -30 677 -10 0 db
rlabel metal1 764 -30 787 -10 0 s
rlabel metal1 830 -30 853 -10 0 ga
rlabel metal1 895 -30 918 -10 0 da
use nfet_unit u_0
timestamp 1798063529
transform 1 0 0 0 1 0
box 40 0 200 300
use nfet_unit u_1
timestamp 1798063529
transform 1 0 240 0 1 0
box 40 0 200 300
use nfet_unit u_2
timestamp 1798063529
transform 1 0 480 0 1 0
box 40 0 200 300
use nfet_unit u_3
timestamp 1798063529
transform 1 0 721 0 1 0
box 40 0 200 300
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
