* error amplifier operating point at {iload} and vdd: outputs, branch currents, input error, saturation margin
* Devices are probed by their schematic names, so this bench runs on the schematic only.
* rshunt puts 100 Tohm from every node to ground, which the operating point needs at nanoampere bias; it adds 0.01 pA per volt.
.option rshunt=1e14
vin vin 0 {vdd}
vref vref 0 1.0
ibias vin ibias 250n
bload vout 0 i={iload}*tanh(max(v(vout),0)/0.05)
vsense sense vout 0
xdut vin 0 vout sense vref ibias ldo

.control
set num_threads=1
op


* outputs and branch currents
let vout1_v = v(xdut.xamp.vout1)
let gate_v = v(xdut.gate)
let follower_ua = @n.xdut.xamp.xfol.xfollower.nsg13_hv_nmos[ids] * 1e6
let sink_ua = @n.xdut.xamp.xmsb.nsg13_hv_nmos[ids] * 1e6
let second_up_ua = @n.xdut.xamp.xm6.nsg13_hv_pmos[ids] * 1e6
let second_down_ua = @n.xdut.xamp.xm8.nsg13_hv_nmos[ids] * 1e6
let tail_ua = (@n.xdut.xamp.xmt0.nsg13_hv_nmos[ids] + @n.xdut.xamp.xmt1.nsg13_hv_nmos[ids]) * 1e6
let input_error_mv = (v(xdut.tap) - v(vref)) * 1000
print vout1_v gate_v follower_ua sink_ua second_up_ua second_down_ua tail_ua input_error_mv
* least drain-source margin over saturation among the devices meant to be saturated
let sat_margin_mv = 1e6
set least = none
foreach path n.xdut.xamp.xm1a.nsg13_hv_nmos n.xdut.xamp.xm1b.nsg13_hv_nmos n.xdut.xamp.xm1c.nsg13_hv_nmos n.xdut.xamp.xm1d.nsg13_hv_nmos n.xdut.xamp.xm2a.nsg13_hv_nmos n.xdut.xamp.xm2b.nsg13_hv_nmos n.xdut.xamp.xm2c.nsg13_hv_nmos n.xdut.xamp.xm2d.nsg13_hv_nmos
  let margin = (@{$path}[vds] - @{$path}[vdss]) * 1000
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set least = $path
  end
end
foreach path n.xdut.xamp.xm11a.nsg13_hv_nmos n.xdut.xamp.xm11b.nsg13_hv_nmos n.xdut.xamp.xm11c.nsg13_hv_nmos n.xdut.xamp.xm11d.nsg13_hv_nmos n.xdut.xamp.xm12a.nsg13_hv_nmos n.xdut.xamp.xm12b.nsg13_hv_nmos n.xdut.xamp.xm12c.nsg13_hv_nmos n.xdut.xamp.xm12d.nsg13_hv_nmos
  let margin = (@{$path}[vds] - @{$path}[vdss]) * 1000
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set least = $path
  end
end
foreach path n.xdut.xamp.xmb0.nsg13_hv_nmos n.xdut.xamp.xmt0.nsg13_hv_nmos n.xdut.xamp.xmt1.nsg13_hv_nmos n.xdut.xamp.xmtb0.nsg13_hv_nmos n.xdut.xamp.xmtb1.nsg13_hv_nmos n.xdut.xamp.xm5.nsg13_hv_nmos n.xdut.xamp.xm5c.nsg13_hv_nmos
  let margin = (@{$path}[vds] - @{$path}[vdss]) * 1000
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set least = $path
  end
end
foreach path n.xdut.xamp.xm17.nsg13_hv_nmos n.xdut.xamp.xm18.nsg13_hv_nmos n.xdut.xamp.xmst.nsg13_hv_nmos n.xdut.xamp.xmcp0.nsg13_hv_nmos n.xdut.xamp.xmcp1.nsg13_hv_nmos n.xdut.xamp.xmcn.nsg13_hv_nmos n.xdut.xamp.xmn1.nsg13_hv_nmos n.xdut.xamp.xmn2.nsg13_hv_nmos n.xdut.xamp.xmvb.nsg13_hv_nmos
  let margin = (@{$path}[vds] - @{$path}[vdss]) * 1000
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set least = $path
  end
end
foreach path n.xdut.xamp.xm3.nsg13_hv_pmos n.xdut.xamp.xm3c.nsg13_hv_pmos n.xdut.xamp.xm4.nsg13_hv_pmos n.xdut.xamp.xm4c.nsg13_hv_pmos n.xdut.xamp.xm7.nsg13_hv_pmos n.xdut.xamp.xm7c.nsg13_hv_pmos n.xdut.xamp.xm15.nsg13_hv_pmos
  let margin = (@{$path}[vds] - @{$path}[vdss]) * 1000
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set least = $path
  end
end
foreach path n.xdut.xamp.xm16.nsg13_hv_pmos n.xdut.xamp.xm6.nsg13_hv_pmos n.xdut.xamp.xmsc.nsg13_hv_pmos n.xdut.xamp.xmsd.nsg13_hv_pmos n.xdut.xamp.xmcp.nsg13_hv_pmos n.xdut.xamp.xmcns.nsg13_hv_pmos n.xdut.xamp.xmvs.nsg13_hv_pmos
  let margin = (@{$path}[vds] - @{$path}[vdss]) * 1000
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set least = $path
  end
end
foreach path n.xdut.xamp.xfol.xfollower.nsg13_hv_nmos
  let margin = (@{$path}[vds] - @{$path}[vdss]) * 1000
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set least = $path
  end
end
print sat_margin_mv
echo least_margin_device: $least
.endc
.end
