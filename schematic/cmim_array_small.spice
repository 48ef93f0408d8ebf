* cmim_array_small: 2 x 2 cap_cmim units of 10 um by 10 um between top and bot
* Written by schematic/cmim_array.tcl, one instance per drawn unit.
.subckt cmim_array_small top bot
xunit_0_0 top bot cap_cmim w=10u l=10u
xunit_0_1 top bot cap_cmim w=10u l=10u
xunit_1_0 top bot cap_cmim w=10u l=10u
xunit_1_1 top bot cap_cmim w=10u l=10u
.ends
