magic
tech sky130A
magscale 1 2
timestamp 1798063529
use quad first
timestamp 1798063529
transform 1 0 0 0 1 0
box 80 -60 1840 600
use twin_holder second twin
timestamp 1798063529
transform 1 0 0 0 1 1000
box 80 -60 1840 600
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
