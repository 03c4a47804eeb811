magic
tech sky130A
magscale 1 2
timestamp 1798063529
<< locali >>
rect 0 83 83 117
rect 117 83 200 117
<< properties >>
string buttile_role ring
<< end >>
