magic
tech sky130A
magscale 1 4
timestamp 1798063529
<< metal1 >>
rect 172 -120 264 80
rect 434 -120 526 80
rect 696 -120 788 80
rect 1132 -120 1224 80
rect 1394 -120 1486 80
rect 1656 -120 1748 80
rect 2092 -120 2184 80
rect 2354 -120 2446 80
rect 2616 -120 2708 80
rect 3055 -120 3147 80
rect 3317 -120 3409 80
rect 3579 -120 3671 80
<< labels >>
rlabel metal1 172 -120 264 -40 0 s
rlabel metal1 434 -120 526 -40 0 ga
rlabel metal1 696 -120 788 -40 0 da
rlabel metal1 1132 -120 1224 -40 0 s
rlabel metal1 1394 -120 1486 -40 0 gb
rlabel metal1 1656 -120 1748 -40 0 db
rlabel metal1 2092 -120 2184 -40 0 s
rlabel metal1 2354 -120 2446 -40 0 gb
rlabel metal1 2616 -120 2708 -40 0 db
rlabel metal1 3055 -120 3147 -40 0 s
rlabel metal1 3317 -120 3409 -40 0 ga
rlabel metal1 3579 -120 3671 -40 0 da
use nfet_unit u_0
timestamp 1798063529
transform 1 0 0 0 1 0
box 160 0 800 1200
use nfet_unit u_1
timestamp 1798063529
transform 1 0 960 0 1 0
box 160 0 800 1200
use nfet_unit u_2
timestamp 1798063529
transform 1 0 1920 0 1 0
box 160 0 800 1200
use nfet_unit u_3
timestamp 1798063529
transform 1 0 2883 0 1 0
box 160 0 800 1200
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
