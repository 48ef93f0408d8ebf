* pass_array netlist cut short by a failed extraction
.subckt pass_array vin gate vout
X0 vout gate vin vin sg13_hv_pmos w=11u l=
