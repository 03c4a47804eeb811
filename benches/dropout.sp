Output shift of the supply at low VIN

* tie the p-well to the source unless a row says otherwise
.param wellsel=1
.param trimcode=16

* feed the block and sink 5 mA from vout
vsupply vin 0 dc {vdd}
vsense vout sense 0
iload vout 0 dc 5m
xdut vin 0 vout sense trim0 trim1 trim2 trim3 trim4 wellsel supply

* Drive each trim pin from vin by its bit of the code, trim4 the MSB. The
* trim search (benches/trim_search.inc) sets the code; 16 is only its start.
* The trim pins and wellsel follow vin when it steps.
etrim0 trim0 0 vin 0 {trimcode - 2*floor(trimcode/2)}
etrim1 trim1 0 vin 0 {floor(trimcode/2) - 2*floor(trimcode/4)}
etrim2 trim2 0 vin 0 {floor(trimcode/4) - 2*floor(trimcode/8)}
etrim3 trim3 0 vin 0 {floor(trimcode/8) - 2*floor(trimcode/16)}
etrim4 trim4 0 vin 0 {floor(trimcode/16) - 2*floor(trimcode/32)}
ewell wellsel 0 vin 0 {wellsel}


* solve by source stepping alone, and check every point against the rails
* (benches/solve_setup.inc gives the reason), with the operating point kept
* beside every ac analysis so that the check can read it
.options noopiter gminsteps=0 rshunt=1e12 keepopinfo

.control
.include benches/solve_setup.inc
.endc

* search the code at VIN 1.8 V and no load
.include benches/trim_search.inc

.control
* solve at VIN 1.8 V, then at 1.55 V, each from the point before it, and
* while a point fails the rail check, again on the circuit loaded afresh, by
* a 1 ms transient, then by gmin stepping
let method = 0
let outside = 1
while outside and method < 4
  if method > 0
    reset
  end
  alter vsupply dc = 1.8
  if method = 2
    optran 0 0 0 1u 1m 0
  end
  if method = 3
    optran 0 1 0 1u 1m 0
  end
  op
  .include benches/rails.inc
  let method = method + outside
end
if outside
  echo "no operating point with the divider and first stage inside the rails"
  quit
end
let vout_18_v = v(vout)
set high = $curplot
let method = 0
let outside = 1
while outside and method < 4
  if method > 0
    reset
  end
  alter vsupply dc = 1.55
  if method = 2
    optran 0 0 0 1u 1m 0
  end
  if method = 3
    optran 0 1 0 1u 1m 0
  end
  op
  .include benches/rails.inc
  let method = method + outside
end
if outside
  echo "no operating point with the divider and first stage inside the rails"
  quit
end
let vout_155_v = v(vout)
let gate_155_v = v(xdut.gate)
let vout_18_v = {$high}.vout_18_v
let vout_shift_pct = 100*abs(vout_155_v - vout_18_v)/vout_18_v
echo "vout_18_v = $&vout_18_v"
echo "vout_155_v = $&vout_155_v"
echo "gate_155_v = $&gate_155_v"
echo "vout_shift_pct = $&vout_shift_pct"

* smallest VDS over VDSAT of the amplifier's transistors at VIN 1.55 V
* The model gives both in magnitude for the pfet too. Each device starts from
* a margin of -1 V, so a device missing from the netlist fails the row.
let margin = 10
set worst = none
foreach device xbias_sink xtail1 xtail2 xpair_ref1 xpair_ref2 xpair_fb1 xpair_fb2 xsink1 xsink2 xsink3 xsink4 xsink_casc1 xsink_casc2 xsink_casc3 xsink_casc4
  let vds = -1
  let vdsat = 0
  let vds = @m.xdut.xamp.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xdut.xamp.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if vds - vdsat < margin
    let margin = vds - vdsat
    set worst = $device
  end
end
foreach device xbias_diode xshift_refsrc xshift_ref1 xshift_ref2 xshift_ref3 xshift_ref4 xshift_ref5 xshift_ref6 xshift_ref7 xshift_ref8 xshift_fbsrc xshift_fb1 xshift_fb2 xshift_fb3 xshift_fb4 xshift_fb5 xshift_fb6 xshift_fb7 xshift_fb8 xload1 xload2 xload3 xload4 xload_b1 xload_b2 xload_b3 xload_b4 xdrive1 xdrive2 xdrive3 xdrive4 xdrive5 xdrive6 xdrive7 xdrive8 xdrive9 xdrive10 xdrive11 xdrive12 xdrive13 xdrive14 xdrive15 xdrive16
  let vds = -1
  let vdsat = 0
  let vds = @m.xdut.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xdut.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if vds - vdsat < margin
    let margin = vds - vdsat
    set worst = $device
  end
end
let amp_saturation_mv = 1000*margin
echo "amp_saturation_mv = $&amp_saturation_mv"
echo "least amplifier margin in $worst"
.endc

.end
