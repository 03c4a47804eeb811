magic
tech sky130A
magscale 1 2
timestamp 1798063529
use step_one_x pair
timestamp 1798063529
transform 1 0 0 0 1 0
box 80 -60 1842 600
use test_ring ring_0
timestamp 1798063529
transform 1 0 -200 0 1 -400
box 0 0 200 200
use test_ring ring_1
timestamp 1798063529
transform 1 0 0 0 1 -400
box 0 0 200 200
use test_ring ring_2
timestamp 1798063529
transform 1 0 200 0 1 -400
box 0 0 200 200
use test_ring ring_3
timestamp 1798063529
transform 1 0 400 0 1 -400
box 0 0 200 200
use test_ring ring_4
timestamp 1798063529
transform 1 0 600 0 1 -400
box 0 0 200 200
use test_ring ring_5
timestamp 1798063529
transform 1 0 800 0 1 -400
box 0 0 200 200
use test_ring ring_6
timestamp 1798063529
transform 1 0 1000 0 1 -400
box 0 0 200 200
use test_ring ring_7
timestamp 1798063529
transform 1 0 1200 0 1 -400
box 0 0 200 200
use test_ring ring_8
timestamp 1798063529
transform 1 0 1400 0 1 -400
box 0 0 200 200
use test_ring ring_9
timestamp 1798063529
transform 1 0 1600 0 1 -400
box 0 0 200 200
use test_ring ring_10
timestamp 1798063529
transform 1 0 1800 0 1 -400
box 0 0 200 200
use test_ring ring_11
timestamp 1798063529
transform 1 0 2000 0 1 -400
box 0 0 200 200
use test_ring ring_12
timestamp 1798063529
transform 1 0 2000 0 1 -200
box 0 0 200 200
use test_ring ring_13
timestamp 1798063529
transform 1 0 2000 0 1 0
box 0 0 200 200
use test_ring ring_14
timestamp 1798063529
transform 1 0 2000 0 1 200
box 0 0 200 200
use test_ring ring_15
timestamp 1798063529
transform 1 0 2000 0 1 400
box 0 0 200 200
use test_ring ring_16
timestamp 1798063529
transform 1 0 2000 0 1 600
box 0 0 200 200
use test_ring ring_17
timestamp 1798063529
transform 1 0 2000 0 1 800
box 0 0 200 200
use test_ring ring_18
timestamp 1798063529
transform 1 0 1800 0 1 800
box 0 0 200 200
use test_ring ring_19
timestamp 1798063529
transform 1 0 1600 0 1 800
box 0 0 200 200
use test_ring ring_20
timestamp 1798063529
transform 1 0 1400 0 1 800
box 0 0 200 200
use test_ring ring_21
timestamp 1798063529
transform 1 0 1200 0 1 800
box 0 0 200 200
use test_ring ring_22
timestamp 1798063529
transform 1 0 1000 0 1 800
box 0 0 200 200
use test_ring ring_23
timestamp 1798063529
transform 1 0 800 0 1 800
box 0 0 200 200
use test_ring ring_24
timestamp 1798063529
transform 1 0 600 0 1 800
box 0 0 200 200
use test_ring ring_25
timestamp 1798063529
transform 1 0 400 0 1 800
box 0 0 200 200
use test_ring ring_26
timestamp 1798063529
transform 1 0 200 0 1 800
box 0 0 200 200
use test_ring ring_27
timestamp 1798063529
transform 1 0 0 0 1 800
box 0 0 200 200
use test_ring ring_28
timestamp 1798063529
transform 1 0 -200 0 1 800
box 0 0 200 200
use test_ring ring_29
timestamp 1798063529
transform 1 0 -200 0 1 600
box 0 0 200 200
use test_ring ring_30
timestamp 1798063529
transform 1 0 -200 0 1 400
box 0 0 200 200
use test_ring ring_31
timestamp 1798063529
transform 1 0 -200 0 1 200
box 0 0 200 200
use test_ring ring_32
timestamp 1798063529
transform 1 0 -200 0 1 0
box 0 0 200 200
use test_ring ring_33
timestamp 1798063529
transform 1 0 -200 0 1 -200
box 0 0 200 200
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
