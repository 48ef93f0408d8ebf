* cmim_array: 6 x 7 cap_cmim units of 40 um by 40 um between top and bot
* Written by schematic/cmim_array.tcl, one instance per drawn unit.
.subckt cmim_array top bot
xunit_0_0 top bot cap_cmim w=40u l=40u
xunit_0_1 top bot cap_cmim w=40u l=40u
xunit_0_2 top bot cap_cmim w=40u l=40u
xunit_0_3 top bot cap_cmim w=40u l=40u
xunit_0_4 top bot cap_cmim w=40u l=40u
xunit_0_5 top bot cap_cmim w=40u l=40u
xunit_0_6 top bot cap_cmim w=40u l=40u
xunit_1_0 top bot cap_cmim w=40u l=40u
xunit_1_1 top bot cap_cmim w=40u l=40u
xunit_1_2 top bot cap_cmim w=40u l=40u
xunit_1_3 top bot cap_cmim w=40u l=40u
xunit_1_4 top bot cap_cmim w=40u l=40u
xunit_1_5 top bot cap_cmim w=40u l=40u
xunit_1_6 top bot cap_cmim w=40u l=40u
xunit_2_0 top bot cap_cmim w=40u l=40u
xunit_2_1 top bot cap_cmim w=40u l=40u
xunit_2_2 top bot cap_cmim w=40u l=40u
xunit_2_3 top bot cap_cmim w=40u l=40u
xunit_2_4 top bot cap_cmim w=40u l=40u
xunit_2_5 top bot cap_cmim w=40u l=40u
xunit_2_6 top bot cap_cmim w=40u l=40u
xunit_3_0 top bot cap_cmim w=40u l=40u
xunit_3_1 top bot cap_cmim w=40u l=40u
xunit_3_2 top bot cap_cmim w=40u l=40u
xunit_3_3 top bot cap_cmim w=40u l=40u
xunit_3_4 top bot cap_cmim w=40u l=40u
xunit_3_5 top bot cap_cmim w=40u l=40u
xunit_3_6 top bot cap_cmim w=40u l=40u
xunit_4_0 top bot cap_cmim w=40u l=40u
xunit_4_1 top bot cap_cmim w=40u l=40u
xunit_4_2 top bot cap_cmim w=40u l=40u
xunit_4_3 top bot cap_cmim w=40u l=40u
xunit_4_4 top bot cap_cmim w=40u l=40u
xunit_4_5 top bot cap_cmim w=40u l=40u
xunit_4_6 top bot cap_cmim w=40u l=40u
xunit_5_0 top bot cap_cmim w=40u l=40u
xunit_5_1 top bot cap_cmim w=40u l=40u
xunit_5_2 top bot cap_cmim w=40u l=40u
xunit_5_3 top bot cap_cmim w=40u l=40u
xunit_5_4 top bot cap_cmim w=40u l=40u
xunit_5_5 top bot cap_cmim w=40u l=40u
xunit_5_6 top bot cap_cmim w=40u l=40u
.ends
