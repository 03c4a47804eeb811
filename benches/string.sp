Gallery string linearity

* hold 1 V across the string, body at ground
vtop t32 0 1.0
vbottom t0 0 0

* place string
xdut t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 0 gallery_string

.control
set num_threads=1
op

* compare every inner tap with the line through the end taps
let segments = 32
let lsb = (v(t32) - v(t0)) / segments
let worst = 0
let k = 1
while k < segments
  set tap = t{$&k}
  let inl = abs(v($tap) - v(t0) - k * lsb) / lsb
  if inl > worst
    let worst = inl
  end
  let k = k + 1
end

* round to 1e-4 LSB
let inl_lsb = floor(1e4 * worst + 0.5) / 1e4
echo "inl_lsb = $&inl_lsb"
.endc

.end
