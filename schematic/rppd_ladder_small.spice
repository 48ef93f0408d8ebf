* rppd_ladder_small: 12 rppd units of 1 um by 4 um in series from vss to top in 2 rows, taps after unit 10
* Written by schematic/rppd_ladder.tcl. Each row has a dummy at both ends with both heads on vss.
.subckt rppd_ladder_small top tap vss
xunit1 n1 vss vss rppd w=1u l=4u
xunit2 n2 n1 vss rppd w=1u l=4u
xunit3 n3 n2 vss rppd w=1u l=4u
xunit4 n4 n3 vss rppd w=1u l=4u
xunit5 n5 n4 vss rppd w=1u l=4u
xunit6 n6 n5 vss rppd w=1u l=4u
xunit7 n7 n6 vss rppd w=1u l=4u
xunit8 n8 n7 vss rppd w=1u l=4u
xunit9 n9 n8 vss rppd w=1u l=4u
xunit10 tap n9 vss rppd w=1u l=4u
xunit11 n11 tap vss rppd w=1u l=4u
xunit12 top n11 vss rppd w=1u l=4u
xdummy0_left vss vss vss rppd w=1u l=4u
xdummy0_right vss vss vss rppd w=1u l=4u
xdummy1_left vss vss vss rppd w=1u l=4u
xdummy1_right vss vss vss rppd w=1u l=4u
.ends
