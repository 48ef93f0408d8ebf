v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loads and mirror} 600 30 0 0 0.6 0.6 {}
T {Cascode biases} 1360 30 0 0 0.6 0.6 {}
T {Main output} 2060 30 0 0 0.6 0.6 {}
T {Second output} 2380 30 0 0 0.6 0.6 {}
T {Compensation} 2680 30 0 0 0.6 0.6 {}
T {Follower} 2330 200 0 0 0.6 0.6 {}
T {Input pair} 600 640 0 0 0.6 0.6 {}
T {Steering pair} 2060 690 0 0 0.6 0.6 {}
T {gm-boost pair} 600 900 0 0 0.6 0.6 {}
T {Adaptive bias} 2060 1120 0 0 0.6 0.6 {}
T {Bias} 640 1150 0 0 0.6 0.6 {}
T {Tails} 860 1150 0 0 0.6 0.6 {}
N 740 1240 740 1270 {lab=ibias}
N 740 1210 740 1240 {lab=ibias}
N 680 1240 740 1240 {lab=ibias}
N 680 1240 680 1300 {lab=ibias}
N 680 1300 700 1300 {lab=ibias}
N 740 1300 740 1330 {lab=vss}
N 740 1330 740 1370 {lab=vss}
N 920 1240 920 1270 {lab=ntail}
N 1080 1240 1080 1270 {lab=ntail}
N 920 1240 1080 1240 {lab=ntail}
N 1280 1240 1280 1270 {lab=ntailb}
N 1440 1240 1440 1270 {lab=ntailb}
N 1280 1240 1440 1240 {lab=ntailb}
N 920 1300 920 1330 {lab=vss}
N 1080 1300 1080 1330 {lab=vss}
N 1280 1300 1280 1330 {lab=vss}
N 1440 1300 1440 1330 {lab=vss}
N 920 1330 920 1370 {lab=vss}
N 1080 1330 1080 1370 {lab=vss}
N 1280 1330 1280 1370 {lab=vss}
N 1440 1330 1440 1370 {lab=vss}
N 740 1370 920 1370 {lab=vss}
N 920 1370 1080 1370 {lab=vss}
N 1080 1370 1280 1370 {lab=vss}
N 1280 1370 1440 1370 {lab=vss}
N 720 720 720 750 {lab=na}
N 880 720 880 750 {lab=na}
N 1040 720 1040 750 {lab=na}
N 1200 720 1200 750 {lab=na}
N 720 720 880 720 {lab=na}
N 880 720 1040 720 {lab=na}
N 1040 720 1200 720 {lab=na}
N 1400 720 1400 750 {lab=nb}
N 1560 720 1560 750 {lab=nb}
N 1720 720 1720 750 {lab=nb}
N 1880 720 1880 750 {lab=nb}
N 1400 720 1560 720 {lab=nb}
N 1560 720 1720 720 {lab=nb}
N 1720 720 1880 720 {lab=nb}
N 720 810 720 840 {lab=ntail}
N 880 810 880 840 {lab=ntail}
N 1040 810 1040 840 {lab=ntail}
N 1200 810 1200 840 {lab=ntail}
N 1400 810 1400 840 {lab=ntail}
N 1560 810 1560 840 {lab=ntail}
N 1720 810 1720 840 {lab=ntail}
N 1880 810 1880 840 {lab=ntail}
N 720 840 880 840 {lab=ntail}
N 880 840 1040 840 {lab=ntail}
N 1040 840 1200 840 {lab=ntail}
N 1200 840 1400 840 {lab=ntail}
N 1400 840 1560 840 {lab=ntail}
N 1560 840 1720 840 {lab=ntail}
N 1720 840 1880 840 {lab=ntail}
N 720 780 785 780 {lab=vss}
N 785 750 785 780 {lab=vss}
N 880 780 945 780 {lab=vss}
N 945 750 945 780 {lab=vss}
N 1040 780 1105 780 {lab=vss}
N 1105 750 1105 780 {lab=vss}
N 1200 780 1265 780 {lab=vss}
N 1265 750 1265 780 {lab=vss}
N 1400 780 1465 780 {lab=vss}
N 1465 750 1465 780 {lab=vss}
N 1560 780 1625 780 {lab=vss}
N 1625 750 1625 780 {lab=vss}
N 1720 780 1785 780 {lab=vss}
N 1785 750 1785 780 {lab=vss}
N 1880 780 1945 780 {lab=vss}
N 1945 750 1945 780 {lab=vss}
N 720 980 720 1010 {lab=na}
N 880 980 880 1010 {lab=na}
N 1040 980 1040 1010 {lab=na}
N 1200 980 1200 1010 {lab=na}
N 720 980 880 980 {lab=na}
N 880 980 1040 980 {lab=na}
N 1040 980 1200 980 {lab=na}
N 1400 980 1400 1010 {lab=nb}
N 1560 980 1560 1010 {lab=nb}
N 1720 980 1720 1010 {lab=nb}
N 1880 980 1880 1010 {lab=nb}
N 1400 980 1560 980 {lab=nb}
N 1560 980 1720 980 {lab=nb}
N 1720 980 1880 980 {lab=nb}
N 720 1070 720 1100 {lab=ntailb}
N 880 1070 880 1100 {lab=ntailb}
N 1040 1070 1040 1100 {lab=ntailb}
N 1200 1070 1200 1100 {lab=ntailb}
N 1400 1070 1400 1100 {lab=ntailb}
N 1560 1070 1560 1100 {lab=ntailb}
N 1720 1070 1720 1100 {lab=ntailb}
N 1880 1070 1880 1100 {lab=ntailb}
N 720 1100 880 1100 {lab=ntailb}
N 880 1100 1040 1100 {lab=ntailb}
N 1040 1100 1200 1100 {lab=ntailb}
N 1200 1100 1400 1100 {lab=ntailb}
N 1400 1100 1560 1100 {lab=ntailb}
N 1560 1100 1720 1100 {lab=ntailb}
N 1720 1100 1880 1100 {lab=ntailb}
N 720 1040 785 1040 {lab=vss}
N 785 1010 785 1040 {lab=vss}
N 880 1040 945 1040 {lab=vss}
N 945 1010 945 1040 {lab=vss}
N 1040 1040 1105 1040 {lab=vss}
N 1105 1010 1105 1040 {lab=vss}
N 1200 1040 1265 1040 {lab=vss}
N 1265 1010 1265 1040 {lab=vss}
N 1400 1040 1465 1040 {lab=vss}
N 1465 1010 1465 1040 {lab=vss}
N 1560 1040 1625 1040 {lab=vss}
N 1625 1010 1625 1040 {lab=vss}
N 1720 1040 1785 1040 {lab=vss}
N 1785 1010 1785 1040 {lab=vss}
N 1880 1040 1945 1040 {lab=vss}
N 1945 1010 1945 1040 {lab=vss}
N 740 100 940 100 {lab=vin}
N 940 100 1180 100 {lab=vin}
N 740 100 740 130 {lab=vin}
N 940 100 940 130 {lab=vin}
N 1180 100 1180 130 {lab=vin}
N 740 130 740 160 {lab=vin}
N 940 130 940 160 {lab=vin}
N 1180 130 1180 160 {lab=vin}
N 740 190 740 250 {lab=n3}
N 940 190 940 250 {lab=n7}
N 1180 190 1180 250 {lab=n4}
N 780 160 840 160 {lab=na}
N 840 160 900 160 {lab=na}
N 840 160 840 340 {lab=na}
N 740 340 840 340 {lab=na}
N 740 310 740 340 {lab=na}
N 675 280 740 280 {lab=vin}
N 675 250 675 280 {lab=vin}
N 940 280 1005 280 {lab=vin}
N 1005 250 1005 280 {lab=vin}
N 1180 280 1245 280 {lab=vin}
N 1245 250 1245 280 {lab=vin}
N 940 310 940 370 {lab=nm}
N 940 370 940 390 {lab=nm}
N 940 370 1040 370 {lab=nm}
N 1040 370 1040 540 {lab=nm}
N 980 540 1040 540 {lab=nm}
N 875 420 940 420 {lab=vss}
N 875 390 875 420 {lab=vss}
N 940 450 940 510 {lab=n5}
N 940 540 940 570 {lab=vss}
N 940 570 940 600 {lab=vss}
N 1080 160 1140 160 {lab=nb}
N 1080 160 1080 340 {lab=nb}
N 1080 340 1180 340 {lab=nb}
N 1180 310 1180 340 {lab=nb}
N 1600 100 1800 100 {lab=vin}
N 1600 100 1600 130 {lab=vin}
N 1800 100 1800 130 {lab=vin}
N 1600 130 1600 160 {lab=vin}
N 1800 130 1800 160 {lab=vin}
N 1640 160 1680 160 {lab=vcp}
N 1680 160 1760 160 {lab=vcp}
N 1680 160 1680 220 {lab=vcp}
N 1600 220 1680 220 {lab=vcp}
N 1600 190 1600 220 {lab=vcp}
N 1600 220 1600 350 {lab=vcp}
N 1600 350 1600 390 {lab=vcp}
N 1450 350 1600 350 {lab=vcp}
N 1450 350 1450 390 {lab=vcp}
N 1800 190 1800 360 {lab=vcn}
N 1800 360 1800 390 {lab=vcn}
N 1740 360 1800 360 {lab=vcn}
N 1740 360 1740 420 {lab=vcn}
N 1740 420 1760 420 {lab=vcn}
N 1450 420 1450 450 {lab=vss}
N 1600 420 1600 450 {lab=vss}
N 1800 420 1800 450 {lab=vss}
N 1450 450 1450 490 {lab=vss}
N 1600 450 1600 490 {lab=vss}
N 1800 450 1800 490 {lab=vss}
N 1450 490 1600 490 {lab=vss}
N 1600 490 1800 490 {lab=vss}
N 2140 100 2320 100 {lab=vin}
N 2320 100 2480 100 {lab=vin}
N 2140 100 2140 130 {lab=vin}
N 2480 100 2480 130 {lab=vin}
N 2140 130 2140 160 {lab=vin}
N 2480 130 2480 160 {lab=vin}
N 2140 190 2140 250 {lab=nup}
N 2140 280 2205 280 {lab=vin}
N 2205 250 2205 280 {lab=vin}
N 2140 310 2140 340 {lab=vout1}
N 2140 340 2140 430 {lab=vout1}
N 2140 340 2260 340 {lab=vout1}
N 2140 460 2205 460 {lab=vss}
N 2205 430 2205 460 {lab=vss}
N 2140 490 2140 550 {lab=ndn}
N 2140 580 2140 610 {lab=vss}
N 2140 610 2140 640 {lab=vss}
N 2140 640 2480 640 {lab=vss}
N 2480 610 2480 640 {lab=vss}
N 2480 580 2480 610 {lab=vss}
N 2480 190 2480 410 {lab=gate}
N 2480 410 2480 430 {lab=gate}
N 2480 460 2545 460 {lab=vss}
N 2545 430 2545 460 {lab=vss}
N 2480 490 2480 550 {lab=n2dn}
N 2320 100 2320 280 {lab=vin}
N 2320 400 2320 410 {lab=gate}
N 2320 410 2480 410 {lab=gate}
N 2160 800 2160 830 {lab=vin}
N 2160 860 2225 860 {lab=vss}
N 2225 830 2225 860 {lab=vss}
N 2160 890 2160 920 {lab=nst}
N 2160 920 2270 920 {lab=nst}
N 2270 920 2380 920 {lab=nst}
N 2380 890 2380 920 {lab=nst}
N 2270 920 2270 980 {lab=nst}
N 2380 800 2380 830 {lab=gate}
N 2315 860 2380 860 {lab=vss}
N 2315 830 2315 860 {lab=vss}
N 2420 860 2520 860 {lab=vsteer}
N 2270 1010 2270 1040 {lab=vss}
N 2270 1040 2270 1070 {lab=vss}
N 2270 1070 2520 1070 {lab=vss}
N 2520 990 2520 1070 {lab=vss}
N 2520 960 2520 990 {lab=vss}
N 2520 720 2520 750 {lab=vin}
N 2520 750 2520 780 {lab=vin}
N 2520 810 2520 840 {lab=vsteer}
N 2520 840 2520 860 {lab=vsteer}
N 2520 860 2520 930 {lab=vsteer}
N 2460 840 2520 840 {lab=vsteer}
N 2460 780 2460 840 {lab=vsteer}
N 2460 780 2480 780 {lab=vsteer}
N 2180 1190 2180 1220 {lab=vin}
N 2180 1220 2180 1250 {lab=vin}
N 2180 1280 2180 1340 {lab=ns}
N 2095 1370 2180 1370 {lab=ns}
N 2095 1340 2095 1370 {lab=ns}
N 2180 1400 2180 1460 {lab=nsd}
N 2180 1460 2180 1520 {lab=nsd}
N 2180 1460 2260 1460 {lab=nsd}
N 2260 1460 2260 1550 {lab=nsd}
N 2220 1550 2260 1550 {lab=nsd}
N 2260 1550 2340 1550 {lab=nsd}
N 2220 1370 2320 1370 {lab=ncg}
N 2320 1370 2340 1370 {lab=ncg}
N 2320 1370 2320 1430 {lab=ncg}
N 2320 1430 2380 1430 {lab=ncg}
N 2380 1400 2380 1430 {lab=ncg}
N 2380 1430 2380 1520 {lab=ncg}
N 2380 1310 2380 1340 {lab=vout}
N 2380 1370 2445 1370 {lab=vout}
N 2445 1340 2445 1370 {lab=vout}
N 2180 1550 2180 1580 {lab=vss}
N 2380 1550 2380 1580 {lab=vss}
N 2180 1580 2180 1610 {lab=vss}
N 2380 1580 2380 1610 {lab=vss}
N 2180 1610 2380 1610 {lab=vss}
N 2740 140 2740 170 {lab=vout1}
N 2740 230 2740 260 {lab=vout}
N 2740 340 2740 370 {lab=gate}
N 2740 430 2740 460 {lab=vout}
C {iopin.sym} 560 100 0 1 {name=p1 lab=vin}
C {iopin.sym} 560 1400 0 1 {name=p2 lab=vss}
C {iopin.sym} 560 150 0 1 {name=p3 lab=vref}
C {iopin.sym} 560 190 0 1 {name=p4 lab=fb}
C {iopin.sym} 560 230 0 1 {name=p5 lab=ibias}
C {iopin.sym} 2860 540 0 0 {name=p6 lab=vout}
C {iopin.sym} 2860 580 0 0 {name=p7 lab=gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1300 0 0 {name=Mb0 l=4u w=50u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1210 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=Mt0 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1300 0 0 {name=Mt1 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1300 0 0 {name=Mtb0 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1300 0 0 {name=Mtb1 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1300 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1040 1300 0 0 {name=l3 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 1240 1300 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1400 1300 0 0 {name=l5 sig_type=std_logic lab=nsd}
C {lab_wire.sym} 1000 1240 0 0 {name=l6 sig_type=std_logic lab=ntail}
C {lab_wire.sym} 1360 1240 0 0 {name=l7 sig_type=std_logic lab=ntailb}
C {lab_pin.sym} 740 1370 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 780 0 0 {name=M1a l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 780 0 0 {name=M1b l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 780 0 0 {name=M1c l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 780 0 0 {name=M1d l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 780 0 0 {name=M2a l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 780 0 0 {name=M2b l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 780 0 0 {name=M2c l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 780 0 0 {name=M2d l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 720 0 0 {name=l9 sig_type=std_logic lab=na}
C {lab_pin.sym} 1880 720 0 1 {name=l10 sig_type=std_logic lab=nb}
C {lab_wire.sym} 1300 840 0 0 {name=l11 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 680 780 0 0 {name=l12 sig_type=std_logic lab=vref}
C {lab_pin.sym} 840 780 0 0 {name=l13 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1000 780 0 0 {name=l14 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1160 780 0 0 {name=l15 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1360 780 0 0 {name=l16 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1520 780 0 0 {name=l17 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1680 780 0 0 {name=l18 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1840 780 0 0 {name=l19 sig_type=std_logic lab=fb}
C {lab_pin.sym} 785 750 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 945 750 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1105 750 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1265 750 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1465 750 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1625 750 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1785 750 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1945 750 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1040 0 0 {name=M11a l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 1040 0 0 {name=M11b l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1040 0 0 {name=M11c l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1040 0 0 {name=M11d l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1040 0 0 {name=M12a l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1040 0 0 {name=M12b l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1040 0 0 {name=M12c l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 1040 0 0 {name=M12d l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 980 0 0 {name=l28 sig_type=std_logic lab=na}
C {lab_pin.sym} 1880 980 0 1 {name=l29 sig_type=std_logic lab=nb}
C {lab_wire.sym} 1300 1100 0 0 {name=l30 sig_type=std_logic lab=ntailb}
C {lab_pin.sym} 680 1040 0 0 {name=l31 sig_type=std_logic lab=vref}
C {lab_pin.sym} 840 1040 0 0 {name=l32 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1000 1040 0 0 {name=l33 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1160 1040 0 0 {name=l34 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1360 1040 0 0 {name=l35 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1520 1040 0 0 {name=l36 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1680 1040 0 0 {name=l37 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1840 1040 0 0 {name=l38 sig_type=std_logic lab=fb}
C {lab_pin.sym} 785 1010 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 945 1010 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1105 1010 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1265 1010 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1465 1010 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1625 1010 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1785 1010 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1945 1010 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 160 0 1 {name=M3 l=2u w=20u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 280 0 1 {name=M3c l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 160 0 0 {name=M4 l=2u w=20u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 280 0 0 {name=M4c l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 160 0 0 {name=M7 l=2u w=20u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 280 0 0 {name=M7c l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 540 0 1 {name=M5 l=2u w=20u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 420 0 1 {name=M5c l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 100 0 0 {name=l47 sig_type=std_logic lab=vin}
C {lab_wire.sym} 740 220 0 1 {name=l48 sig_type=std_logic lab=n3}
C {lab_wire.sym} 940 220 0 0 {name=l49 sig_type=std_logic lab=n7}
C {lab_wire.sym} 1180 220 0 0 {name=l50 sig_type=std_logic lab=n4}
C {lab_wire.sym} 770 340 0 1 {name=l51 sig_type=std_logic lab=na}
C {lab_pin.sym} 780 280 0 1 {name=l52 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 675 250 0 0 {name=l53 sig_type=std_logic lab=vin}
C {lab_pin.sym} 900 280 0 0 {name=l54 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1005 250 0 1 {name=l55 sig_type=std_logic lab=vin}
C {lab_wire.sym} 940 340 0 0 {name=l56 sig_type=std_logic lab=nm}
C {lab_pin.sym} 980 420 0 1 {name=l57 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 875 390 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_wire.sym} 940 480 0 1 {name=l59 sig_type=std_logic lab=n5}
C {lab_pin.sym} 940 600 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 280 0 0 {name=l61 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1245 250 0 1 {name=l62 sig_type=std_logic lab=vin}
C {lab_wire.sym} 1130 340 0 0 {name=l63 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 420 0 0 {name=Mcp0 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 420 0 0 {name=Mcp1 l=1u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 160 0 1 {name=Mcp l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 160 0 0 {name=Mcns l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 420 0 0 {name=Mcn l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 100 0 0 {name=l64 sig_type=std_logic lab=vin}
C {lab_wire.sym} 1660 220 0 0 {name=l65 sig_type=std_logic lab=vcp}
C {lab_wire.sym} 1800 280 0 1 {name=l66 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1410 420 0 0 {name=l67 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1560 420 0 0 {name=l68 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 1450 490 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 160 0 0 {name=M15 l=2u w=3u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 280 0 0 {name=M16 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 460 0 0 {name=M17 l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 580 0 0 {name=M18 l=2u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 100 0 0 {name=l70 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2100 160 0 0 {name=l71 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2100 280 0 0 {name=l72 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2100 460 0 0 {name=l73 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2100 580 0 0 {name=l74 sig_type=std_logic lab=nm}
C {lab_wire.sym} 2140 220 0 0 {name=l75 sig_type=std_logic lab=nup}
C {lab_pin.sym} 2205 250 0 1 {name=l76 sig_type=std_logic lab=vin}
C {lab_wire.sym} 2220 340 0 0 {name=l77 sig_type=std_logic lab=vout1}
C {lab_pin.sym} 2205 430 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2140 520 0 0 {name=l79 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 2140 640 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 160 0 0 {name=M6 l=2u w=10u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 460 0 0 {name=M8c l=2u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 580 0 0 {name=M8 l=2u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 160 0 0 {name=l81 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2440 460 0 0 {name=l82 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2440 580 0 0 {name=l83 sig_type=std_logic lab=nm}
C {lab_wire.sym} 2480 300 0 1 {name=l84 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2545 430 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2480 520 0 0 {name=l86 sig_type=std_logic lab=n2dn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 1010 0 0 {name=Mst l=2u w=75u ng=75 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 860 0 0 {name=Msa l=1u w=100u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 860 0 1 {name=Msb l=1u w=100u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 960 0 0 {name=Mvb l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 780 0 0 {name=Mvs l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 800 0 0 {name=l87 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2120 860 0 0 {name=l88 sig_type=std_logic lab=vout1}
C {lab_pin.sym} 2225 830 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 800 0 1 {name=l90 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2315 830 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2220 920 0 0 {name=l92 sig_type=std_logic lab=nst}
C {lab_pin.sym} 2230 1010 0 0 {name=l93 sig_type=std_logic lab=nm}
C {lab_pin.sym} 2270 1070 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 720 0 0 {name=l95 sig_type=std_logic lab=vin}
C {lab_wire.sym} 2520 895 0 1 {name=l96 sig_type=std_logic lab=vsteer}
C {lab_pin.sym} 2480 960 0 0 {name=l97 sig_type=std_logic lab=ibias}
C {follower_iso.sym} 2320 340 0 0 {name=xfol}
C {lab_pin.sym} 2380 360 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1250 0 0 {name=Ms l=0.4u w=5.632u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1370 0 1 {name=Msc l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 1370 0 0 {name=Msd l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1550 0 1 {name=Mn1 l=1u w=40u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 1550 0 0 {name=Mn2 l=1u w=40u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1190 0 0 {name=l99 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2140 1250 0 0 {name=l100 sig_type=std_logic lab=gate}
C {lab_wire.sym} 2180 1310 0 1 {name=l101 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2095 1340 0 0 {name=l102 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2380 1310 0 0 {name=l103 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2445 1340 0 1 {name=l104 sig_type=std_logic lab=vout}
C {lab_wire.sym} 2180 1430 0 0 {name=l105 sig_type=std_logic lab=nsd}
C {lab_wire.sym} 2380 1475 0 1 {name=l106 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 2180 1610 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2740 200 0 0 {name=Cc model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2740 400 0 0 {name=Cc2 model=cap_cmim w=44.67e-6 l=44.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2740 140 0 0 {name=l112 sig_type=std_logic lab=vout1}
C {lab_pin.sym} 2740 260 0 0 {name=l113 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2740 340 0 0 {name=l114 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2740 460 0 0 {name=l115 sig_type=std_logic lab=vout}
