* cascode_mirror_n4 ratio and output resistance, against a simple mirror of the same units
* vcas sits 0.17 V above the reference gate. The cascodes have the mirror units' W/L and their bodies on their sources, so the mirror devices keep about that offset across them.
vsupply vdd 0 {vdd}
vsense_in vdd feed 0
iref feed iin 250n
ecascode vcas shift iin 0 1
vshift shift 0 0.17
vout out 0 0.4 ac 1
vsense_cascode out iout 0
xdut iin iout vcas vdd 0 cascode_mirror_n4

* simple mirror
isimple vdd gate 250n
xsimple_ref gate gate 0 0 sg13_hv_nmos w=10u l=2u ng=1
vsense_simple out simple 0
xsimple_out1 simple gate 0 0 sg13_hv_nmos w=10u l=2u ng=1
xsimple_out2 simple gate 0 0 sg13_hv_nmos w=10u l=2u ng=1
xsimple_out3 simple gate 0 0 sg13_hv_nmos w=10u l=2u ng=1
xsimple_out4 simple gate 0 0 sg13_hv_nmos w=10u l=2u ng=1

.control
set num_threads=1
let ratio = 4
let low = 0.4
let step = 0.05

* output range
* Vectors made in the const plot stay visible to the loop after every later analysis.
op
setplot const
let high = op1.v(vdd) - 0.2

* current ratio
dc vout $&low $&high 0.01
let error_pct = 100 * (i(vsense_cascode) / (ratio * i(vsense_in)) - 1)
let error_high = vecmax(error_pct)
let error_low = vecmin(error_pct)
if abs(error_low) gt abs(error_high)
  let ratio_error_pct = error_low
else
  let ratio_error_pct = error_high
end
print ratio_error_pct

* output resistance
setplot const
let least_rout = 1e30
let least_rout_ratio = 1e30
let point = low
while point le high + 1e-6
  alter vout dc = $&point
  ac lin 1 1 1
  let rout_cascode = 1 / real(i(vsense_cascode))
  let rout_simple = 1 / real(i(vsense_simple))
  if rout_cascode lt least_rout
    let least_rout = rout_cascode
  end
  if rout_cascode / rout_simple lt least_rout_ratio
    let least_rout_ratio = rout_cascode / rout_simple
  end
  let point = point + step
end
let rout_ratio = least_rout_ratio
let rout_gohm = least_rout / 1e9
print rout_ratio rout_gohm
.endc
.end
