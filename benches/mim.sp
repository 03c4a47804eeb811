Gallery MIM capacitor ratio

* drive both top plates alike, so no current flows between them
va a 0 dc 0.6 ac 1
vb b 0 dc 0.6 ac 1
vbottom bot 0 0

* place array
xdut a b bot gallery_mim

.control
set num_threads=1
ac lin 1 100k 100k

* take each capacitance from its source's current
let ca = abs(imag(i(va))) / (2 * pi * 100e3)
let cb = abs(imag(i(vb))) / (2 * pi * 100e3)
let ratio_error_pct = floor(1e4 * abs(ca / cb - 1) * 100 + 0.5) / 1e4
let ca_pf = floor(1e4 * ca * 1e12 + 0.5) / 1e4
echo "ca_pf = $&ca_pf"
echo "ratio_error_pct = $&ratio_error_pct"
.endc

.end
