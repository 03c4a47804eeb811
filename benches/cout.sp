Output capacitor value

* bias the top plate at the regulator's output
vtop top 0 dc 1.2 ac 1
vbottom bot 0 0

* place array
xdut top bot gallery_cout

.control
set num_threads=1
ac lin 1 100k 100k

* take the capacitance from the source's current
let capacitance = abs(imag(i(vtop))) / (2 * pi * 100e3)
let cap_pf = floor(1e3 * capacitance * 1e12 + 0.5) / 1e3
echo "cap_pf = $&cap_pf"
.endc

.end
