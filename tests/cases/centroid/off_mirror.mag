magic
tech sky130A
magscale 1 2
timestamp 1798063529
<< metal1 >>
rect 86 -60 132 40
rect 217 -60 263 40
rect 348 -60 394 40
rect 1348 -60 1394 40
rect 1217 -60 1263 40
rect 1086 -60 1132 40
rect 2148 -60 2194 40
rect 2017 -60 2063 40
rect 1886 -60 1932 40
rect 2486 -60 2532 40
rect 2617 -60 2663 40
rect 2748 -60 2794 40
<< labels >>
rlabel metal1 86 -60 132 -20 0 s
rlabel metal1 217 -60 263 -20 0 ga
rlabel metal1 348 -60 394 -20 0 da
rlabel metal1 1348 -60 1394 -20 0 s
rlabel metal1 1217 -60 1263 -20 0 gb
rlabel metal1 1086 -60 1132 -20 0 db
rlabel metal1 2148 -60 2194 -20 0 s
rlabel metal1 2017 -60 2063 -20 0 gb
rlabel metal1 1886 -60 1932 -20 0 db
rlabel metal1 2486 -60 2532 -20 0 s
rlabel metal1 2617 -60 2663 -20 0 ga
rlabel metal1 2748 -60 2794 -20 0 da
use nfet_offset u_0
timestamp 1798063529
transform 1 0 0 0 1 0
box 80 0 600 600
use nfet_offset u_1
timestamp 1798063529
transform -1 0 1480 0 1 0
box 80 0 600 600
use nfet_offset u_2
timestamp 1798063529
transform -1 0 2280 0 1 0
box 80 0 600 600
use nfet_offset u_3
timestamp 1798063529
transform 1 0 2400 0 1 0
box 80 0 600 600
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
