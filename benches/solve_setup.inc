* Solve set-up of the supply benches
*
* A bench includes this file at the top of its first control block. The
* solve's vectors live in the constants plot, made before any analysis, so
* that every plot sees them and a let in any plot updates them.
*
* The kit's xhigh_po model turns its resistance to zero and then negative some
* tens of volts across a body, and ngspice can settle there on a false point
* (taps at tens of volts, cm near 1e8 V). Every operating point is therefore
* checked by benches/rails.inc against the nets listed here, and a bench
* solves again while the check fails: first on the circuit loaded afresh by
* reset, then by a 1 ms transient from zero, then by gmin stepping.
*
* A solve that follows another starts from the solved state, with the new
* values set by alter, and no reload. That point differs from a solve on the
* freshly loaded circuit by about 80 uV at VOUT, and it is the one that a
* transient holds (doc/supply.rst, Simulation hazard).

set num_threads=1
setplot const
let method = 0
let outside = 1
let rail_seen = 0
let rail_start = 0
let rail_vout_low = -1e3
let rail_vout_high = 1e3
set rail_nodes = ( vout xdut.fb xdut.gate xdut.xamp.cm xdut.xamp.comp xdut.xamp.first xdut.xamp.first_b xdut.xdiv.tap0 xdut.xdiv.tap1 xdut.xdiv.tap2 xdut.xdiv.tap3 xdut.xdiv.tap4 xdut.xdiv.tap5 xdut.xdiv.tap6 xdut.xdiv.tap7 xdut.xdiv.tap8 xdut.xdiv.tap9 xdut.xdiv.tap10 xdut.xdiv.tap11 xdut.xdiv.tap12 xdut.xdiv.tap13 xdut.xdiv.tap14 xdut.xdiv.tap15 xdut.xdiv.tap16 xdut.xdiv.tap17 xdut.xdiv.tap18 xdut.xdiv.tap19 xdut.xdiv.tap20 xdut.xdiv.tap21 xdut.xdiv.tap22 xdut.xdiv.tap23 xdut.xdiv.tap24 xdut.xdiv.tap25 xdut.xdiv.tap26 xdut.xdiv.tap27 xdut.xdiv.tap28 xdut.xdiv.tap29 xdut.xdiv.tap30 xdut.xdiv.tap31 )
