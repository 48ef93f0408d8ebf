# Sizing device deck: the rppd unit capacitance against a second simulation
set driver tests/cases/sizing/rppd_unit.tcl
set out build/tests/sizing_devices
set one_end $out/one_end

case rppd_unit_typical -timeout 120 -says {rppd_unit: the unit capacitance agrees within 5 %} -- \
    tclsh $driver sizing/lib/devices.tcl $out/typical

# planted bug on a patched copy of sizing/
case rppd_unit_one_end -timeout 120 -expect fail -says {rppd_unit: FAIL} -- \
    sh -c "rm -rf $one_end && mkdir -p $one_end && cp -r sizing $one_end/sizing &&\
           patch -p1 -d $one_end < tests/faults/sizing_rppd_one_end.patch &&\
           tclsh $driver $one_end/sizing/lib/devices.tcl $one_end/run"

case rppd_unit_missing -expect fail -says {rppd_unit: FAIL: no devices file} -- \
    tclsh $driver tests/cases/sizing/nokit_devices.tcl $out/missing
