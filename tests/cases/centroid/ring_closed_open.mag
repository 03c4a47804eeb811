magic
tech sky130A
magscale 1 2
timestamp 1798063529
use test_ring left_0
timestamp 1798063529
transform 1 0 0 0 1 0
box 0 0 200 200
use test_ring left_1
timestamp 1798063529
transform 1 0 200 0 1 0
box 0 0 200 200
use test_ring left_2
timestamp 1798063529
transform 1 0 400 0 1 0
box 0 0 200 200
use test_ring left_3
timestamp 1798063529
transform 1 0 600 0 1 0
box 0 0 200 200
use test_ring left_4
timestamp 1798063529
transform 1 0 600 0 1 200
box 0 0 200 200
use test_ring left_5
timestamp 1798063529
transform 1 0 600 0 1 400
box 0 0 200 200
use test_ring left_6
timestamp 1798063529
transform 1 0 400 0 1 400
box 0 0 200 200
use test_ring left_7
timestamp 1798063529
transform 1 0 200 0 1 400
box 0 0 200 200
use test_ring left_8
timestamp 1798063529
transform 1 0 0 0 1 400
box 0 0 200 200
use test_ring left_9
timestamp 1798063529
transform 1 0 0 0 1 200
box 0 0 200 200
use test_ring right_0
timestamp 1798063529
transform 1 0 1000 0 1 0
box 0 0 200 200
use test_ring right_1
timestamp 1798063529
transform 1 0 1200 0 1 0
box 0 0 200 200
use test_ring right_2
timestamp 1798063529
transform 1 0 1400 0 1 0
box 0 0 200 200
use test_ring right_3
timestamp 1798063529
transform 1 0 1600 0 1 0
box 0 0 200 200
use test_ring right_4
timestamp 1798063529
transform 1 0 1600 0 1 200
box 0 0 200 200
use test_ring right_5
timestamp 1798063529
transform 1 0 1600 0 1 400
box 0 0 200 200
use test_ring right_8
timestamp 1798063529
transform 1 0 1000 0 1 400
box 0 0 200 200
use test_ring right_9
timestamp 1798063529
transform 1 0 1000 0 1 200
box 0 0 200 200
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
