magic
tech sky130A
magscale 1 2
timestamp 1798063529
use nfet_dummy u_0
timestamp 1798063529
transform 1 0 0 0 1 0
box 80 0 400 600
use nfet_dummy u_1
timestamp 1798063529
transform 1 0 480 0 1 0
box 80 0 400 600
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
