magic
tech sky130A
magscale 1 2
timestamp 1798063529
use test_ring ring_0
timestamp 1798063529
transform 1 0 0 0 1 0
box 0 0 200 200
use test_ring ring_1
timestamp 1798063529
transform 1 0 200 0 1 0
box 0 0 200 200
use test_ring ring_2
timestamp 1798063529
transform 1 0 400 0 1 0
box 0 0 200 200
use test_ring ring_3
timestamp 1798063529
transform 1 0 600 0 1 0
box 0 0 200 200
use test_ring ring_4
timestamp 1798063529
transform 1 0 600 0 1 200
box 0 0 200 200
use ring_bare_tile ring_5
timestamp 1798063529
transform 1 0 600 0 1 400
box 0 0 200 200
use test_ring ring_6
timestamp 1798063529
transform 1 0 400 0 1 400
box 0 0 200 200
use test_ring ring_7
timestamp 1798063529
transform 1 0 200 0 1 400
box 0 0 200 200
use test_ring ring_8
timestamp 1798063529
transform 1 0 0 0 1 400
box 0 0 200 200
use test_ring ring_9
timestamp 1798063529
transform 1 0 0 0 1 200
box 0 0 200 200
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
