* pass_array: segmented hv PMOS pass device, 8 segments of 16 fingers, 11 um by 0.4 um each
.subckt pass_array vin gate vout
xseg0 vout gate vin vin sg13_hv_pmos w=176u l=0.4u ng=16
xseg1 vout gate vin vin sg13_hv_pmos w=176u l=0.4u ng=16
xseg2 vout gate vin vin sg13_hv_pmos w=176u l=0.4u ng=16
xseg3 vout gate vin vin sg13_hv_pmos w=176u l=0.4u ng=16
xseg4 vout gate vin vin sg13_hv_pmos w=176u l=0.4u ng=16
xseg5 vout gate vin vin sg13_hv_pmos w=176u l=0.4u ng=16
xseg6 vout gate vin vin sg13_hv_pmos w=176u l=0.4u ng=16
xseg7 vout gate vin vin sg13_hv_pmos w=176u l=0.4u ng=16
.ends
