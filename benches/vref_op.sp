Reference device operating point

vsupply vin 0 dc {vdd}
xdut vin 0 vref nbias vref

.control
set num_threads=1
op

* smallest VDS over VDSAT of the devices meant to be saturated
* The model gives both in magnitude for the pfet too. Each device starts from a
* margin of -1 V, so a device missing from the netlist fails the row instead of
* repeating the previous device's figures.
let margin = 10
set worst = none
foreach device xbeta_in xbeta_out1 xbeta_out2 xbeta_out3 xbeta_out4 xbeta_out5 xbeta_out6 xbeta_out7 xbeta_out8 xbeta_casc1 xbeta_casc2 xbeta_casc3 xbeta_casc4 xbeta_casc5 xbeta_casc6 xbeta_casc7 xbeta_casc8 xbeta_ncdiode1 xbeta_ncdiode2 xcasc_sink xvgs_sense xvgs_follow1 xvgs_follow2 xvgs_follow3 xvgs_follow4 xvgs_follow5 xvgs_follow6 xvgs_follow7 xvgs_follow8 xvgs_follow9 xvgs_follow10 xvgs_follow11 xvgs_follow12 xvgs_follow13 xvgs_follow14 xvgs_follow15 xref xbias
  let vds = -1
  let vdsat = 0
  let vds = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if vds - vdsat < margin
    let margin = vds - vdsat
    set worst = $device
  end
end
foreach device xbeta_pin xbeta_pout xbeta_ncsrc xvgs_pin xvgs_pout xsum_beta1 xsum_beta2 xsum_beta3 xsum_beta4 xsum_vgs xbias_p xcasc_diode xbeta_pcout1 xbeta_pcout2 xbeta_pcout3 xbeta_pcout4 xbeta_ncsrcc1 xbeta_ncsrcc2 xvgs_pcout1 xvgs_pcout2 xvgs_pcout3 xvgs_pcout4 xbias_pc1 xbias_pc2 xbias_pc3 xbias_pc4 xsum_betac1_1 xsum_betac1_2 xsum_betac1_3 xsum_betac1_4 xsum_betac2_1 xsum_betac2_2 xsum_betac2_3 xsum_betac2_4 xsum_betac3_1 xsum_betac3_2 xsum_betac3_3 xsum_betac3_4 xsum_betac4_1 xsum_betac4_2 xsum_betac4_3 xsum_betac4_4 xsum_vgsc1 xsum_vgsc2 xsum_vgsc3 xsum_vgsc4
  let vds = -1
  let vdsat = 0
  let vds = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if vds - vdsat < margin
    let margin = vds - vdsat
    set worst = $device
  end
end
let saturation_margin_mv = 1000*margin
echo "saturation_margin_mv = $&saturation_margin_mv"
echo "least margin in $worst"

* larger of the two start-up pull-up currents
* A missing pull-up reads as 1 A, which fails the row.
let beta_start = 1
let vgs_start = 1
let beta_start = @m.xdut.xbeta_up4.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_start = @m.xdut.xvgs_up4.msky130_fd_pr__pfet_01v8_lvt[id]
let startup_ua = 1e6*abs(beta_start)
if abs(vgs_start) > abs(beta_start)
  let startup_ua = 1e6*abs(vgs_start)
end
echo "startup_ua = $&startup_ua"
.endc

.end
