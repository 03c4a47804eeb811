magic
tech sky130A
magscale 1 2
timestamp 1798063529
<< metal3 >>
rect -540 -60 -460 40
rect 100 -60 180 40
rect 740 -60 820 40
rect 1380 -60 1460 40
rect 2022 -60 2102 40
rect 2660 -60 2740 40
<< metal4 >>
rect -240 -60 -160 40
rect 400 -60 480 40
rect 1040 -60 1120 40
rect 1680 -60 1760 40
rect 2322 -60 2402 40
rect 2960 -60 3040 40
<< labels >>
rlabel metal3 -540 -60 -460 40 0 bot
rlabel metal4 -240 -60 -160 40 0 bot
rlabel metal3 100 -60 180 40 0 bot
rlabel metal4 400 -60 480 40 0 ca
rlabel metal3 740 -60 820 40 0 bot
rlabel metal4 1040 -60 1120 40 0 cb
rlabel metal3 1380 -60 1460 40 0 bot
rlabel metal4 1680 -60 1760 40 0 cb
rlabel metal3 2022 -60 2102 40 0 bot
rlabel metal4 2322 -60 2402 40 0 ca
rlabel metal3 2660 -60 2740 40 0 bot
rlabel metal4 2960 -60 3040 40 0 bot
use test_mim u_0
timestamp 1798063529
transform 1 0 -640 0 1 0
box 0 0 640 640
use test_mim u_1
timestamp 1798063529
transform 1 0 0 0 1 0
box 0 0 640 640
use test_mim u_2
timestamp 1798063529
transform 1 0 640 0 1 0
box 0 0 640 640
use test_mim u_3
timestamp 1798063529
transform 1 0 1280 0 1 0
box 0 0 640 640
use test_mim u_4
timestamp 1798063529
transform 1 0 1922 0 1 0
box 0 0 640 640
use test_mim u_5
timestamp 1798063529
transform 1 0 2560 0 1 0
box 0 0 640 640
<< properties >>
string generated_by tests/cases/centroid/make_cases.tcl
<< end >>
