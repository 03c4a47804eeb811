* Solve paths of the reference's DC line sensitivity
*
* Path 0 is the vref bench's own sequence on the freshly loaded deck. The
* others reach VIN 1.55 and 1.95 V by other sweeps or by operating points.

.control
set num_threads=1
setplot const
let vref_low = 0
let vref_high = 0
let figure = 0

* path 0, the bench's sequence
op
dc temp -20 85 1
dc vsupply 1.55 1.95 0.05
let figure = 1000*abs(v(vref)[8] - v(vref)[0])/0.4
echo "path 0 figure $&figure"

* path 1, the sweep alone
reset
dc vsupply 1.55 1.95 0.05
let figure = 1000*abs(v(vref)[8] - v(vref)[0])/0.4
echo "path 1 figure $&figure"

* path 2, steps of 0.1 V
reset
dc vsupply 1.55 1.95 0.1
let figure = 1000*abs(v(vref)[4] - v(vref)[0])/0.4
echo "path 2 figure $&figure"

* path 3, steps of 10 mV
reset
dc vsupply 1.55 1.95 0.01
let figure = 1000*abs(v(vref)[40] - v(vref)[0])/0.4
echo "path 3 figure $&figure"

* path 4, one step
reset
dc vsupply 1.55 1.95 0.4
let figure = 1000*abs(v(vref)[1] - v(vref)[0])/0.4
echo "path 4 figure $&figure"

* path 5, downwards
reset
dc vsupply 1.95 1.55 -0.05
let figure = 1000*abs(v(vref)[8] - v(vref)[0])/0.4
echo "path 5 figure $&figure"

* path 6, from 1.2 V upwards
reset
dc vsupply 1.2 1.95 0.05
let figure = 1000*abs(v(vref)[15] - v(vref)[7])/0.4
echo "path 6 figure $&figure"

* path 7, operating points after one at 1.8 V
reset
op
alter vsupply dc = 1.55
op
let vref_low = v(vref)
alter vsupply dc = 1.95
op
let vref_high = v(vref)
let figure = 1000*abs(vref_high - vref_low)/0.4
echo "path 7 figure $&figure"

* path 8, each operating point on the circuit loaded afresh
reset
alter vsupply dc = 1.55
op
let vref_low = v(vref)
reset
alter vsupply dc = 1.95
op
let vref_high = v(vref)
let figure = 1000*abs(vref_high - vref_low)/0.4
echo "path 8 figure $&figure"

* path 9, operating points from 1.95 V down
alter vsupply dc = 1.95
op
let vref_high = v(vref)
alter vsupply dc = 1.55
op
let vref_low = v(vref)
let figure = 1000*abs(vref_high - vref_low)/0.4
echo "path 9 figure $&figure"

* path 10, after a temperature sweep downwards
reset
dc temp 85 -20 -1
dc vsupply 1.55 1.95 0.05
let figure = 1000*abs(v(vref)[8] - v(vref)[0])/0.4
echo "path 10 figure $&figure"

* path 11, after an operating point alone
reset
op
dc vsupply 1.55 1.95 0.05
let figure = 1000*abs(v(vref)[8] - v(vref)[0])/0.4
echo "path 11 figure $&figure"

* path 12, the sweep run twice
reset
dc vsupply 1.55 1.95 0.05
dc vsupply 1.55 1.95 0.05
let figure = 1000*abs(v(vref)[8] - v(vref)[0])/0.4
echo "path 12 figure $&figure"
echo "paths done"
.endc
