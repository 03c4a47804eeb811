magic
tech sky130A
magscale 1 2
timestamp 1798063529
<< metal1 >>
rect 86 -60 132 40
rect 217 -60 263 40
rect 348 -60 394 40
<< labels >>
rlabel metal1 86 -60 132 -20 0 s
rlabel metal1 217 -60 263 -20 0 ga
rlabel metal1 348 -60 394 -20 0 da
use nfet_unit u_0
timestamp 1798063529
transform 1 0 0 0 1 0
box 80 0 400 600
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
