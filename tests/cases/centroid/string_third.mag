magic
tech sky130A
magscale 1 2
timestamp 1798063529
<< locali >>
rect -105 -60 -35 40
rect -105 1224 -35 1324
rect 35 -60 105 40
rect 35 1224 105 1324
rect 175 -60 245 40
rect 175 1224 245 1324
rect 315 -60 385 40
rect 315 1224 385 1324
rect 455 -60 525 40
rect 455 1224 525 1324
rect 595 -60 665 40
rect 595 1224 665 1324
rect 735 -60 805 40
rect 735 1224 805 1324
rect 875 -60 945 40
rect 875 1224 945 1324
rect 1015 -60 1085 40
rect 1015 1224 1085 1324
rect 1155 -60 1225 40
rect 1155 1224 1225 1324
<< labels >>
rlabel locali -105 -60 -35 40 0 m0
rlabel locali -105 1224 -35 1324 0 gnd
rlabel locali 35 -60 105 40 0 t0
port 1 nsew
rlabel locali 35 1224 105 1324 0 m0
rlabel locali 175 -60 245 40 0 t1
port 2 nsew
rlabel locali 175 1224 245 1324 0 m1
rlabel locali 315 -60 385 40 0 t2
port 3 nsew
rlabel locali 315 1224 385 1324 0 m2
rlabel locali 455 -60 525 40 0 t3
port 4 nsew
rlabel locali 455 1224 525 1324 0 m3
rlabel locali 595 -60 665 40 0 t4
port 5 nsew
rlabel locali 595 1224 665 1324 0 m3
rlabel locali 735 -60 805 40 0 t3
port 4 nsew
rlabel locali 735 1224 805 1324 0 m2
rlabel locali 875 -60 945 40 0 t2
port 3 nsew
rlabel locali 875 1224 945 1324 0 m1
rlabel locali 1015 -60 1085 40 0 t1
port 2 nsew
rlabel locali 1015 1224 1085 1324 0 m0
rlabel locali 1155 -60 1225 40 0 gnd
rlabel locali 1155 1224 1225 1324 0 gnd
use test_resistor dummy_left
timestamp 1798063529
transform 1 0 -140 0 1 0
box 0 0 140 1264
use test_resistor u_0
timestamp 1798063529
transform 1 0 0 0 1 0
box 0 0 140 1264
use test_resistor u_1
timestamp 1798063529
transform 1 0 140 0 1 0
box 0 0 140 1264
use test_resistor u_2
timestamp 1798063529
transform 1 0 280 0 1 0
box 0 0 140 1264
use test_resistor u_3
timestamp 1798063529
transform 1 0 420 0 1 0
box 0 0 140 1264
use test_resistor u_4
timestamp 1798063529
transform 1 0 560 0 1 0
box 0 0 140 1264
use test_resistor u_5
timestamp 1798063529
transform 1 0 700 0 1 0
box 0 0 140 1264
use test_resistor u_6
timestamp 1798063529
transform 1 0 840 0 1 0
box 0 0 140 1264
use test_resistor u_7
timestamp 1798063529
transform 1 0 980 0 1 0
box 0 0 140 1264
use test_resistor dummy_right
timestamp 1798063529
transform 1 0 1120 0 1 0
box 0 0 140 1264
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
