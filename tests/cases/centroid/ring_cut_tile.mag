magic
tech sky130A
magscale 1 2
timestamp 1798063529
<< psubdiff >>
rect 0 117 200
rect 0 83 83 117
rect 117 83 200 117
rect 0 0 200 83
<< psubdiffcont >>
rect 83 83 117 117
<< locali >>
rect 0 83 83 117
rect 117 83 200 117
<< properties >>
string buttile_role ring
<< end >>
