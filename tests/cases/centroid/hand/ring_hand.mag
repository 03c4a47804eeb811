magic
tech sky130A
timestamp 1798063529
use test_ring bottom_0
timestamp 1798063529
transform 1 0 1000 0 1 500
box 0 0 100 100
use test_ring bottom_1
timestamp 1798063529
transform 1 0 1100 0 1 500
box 0 0 100 100
use test_ring bottom_2
timestamp 1798063529
transform 0 1 1200 -1 0 600
box 0 0 100 100
use test_ring bottom_3
timestamp 1798063529
transform 1 0 1300 0 1 500
box 0 0 100 100
use test_ring bottom_4
timestamp 1798063529
transform 1 0 1400 0 1 500
box 0 0 100 100
use test_ring right_1
timestamp 1798063529
transform 0 -1 1500 1 0 600
box 0 0 100 100
use test_ring right_2
timestamp 1798063529
transform 0 -1 1500 1 0 700
box 0 0 100 100
use test_ring top_4
timestamp 1798063529
transform -1 0 1500 0 -1 900
box 0 0 100 100
use test_ring top_3
timestamp 1798063529
transform -1 0 1400 0 -1 900
box 0 0 100 100
use test_ring top_2
timestamp 1798063529
transform -1 0 1300 0 -1 900
box 0 0 100 100
use test_ring top_1
timestamp 1798063529
transform -1 0 1200 0 -1 900
box 0 0 100 100
use test_ring top_0
timestamp 1798063529
transform -1 0 1100 0 -1 900
box 0 0 100 100
use test_ring left_2
timestamp 1798063529
transform -1 0 1100 0 1 700
box 0 0 100 100
use test_ring left_1
timestamp 1798063529
transform -1 0 1100 0 1 600
box 0 0 100 100
<< end >>
