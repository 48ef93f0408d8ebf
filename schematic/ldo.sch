v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -160 0 -160 {lab=vin}
N 0 -160 300 -160 {lab=vin}
N 0 -160 0 -80 {lab=vin}
N 300 -160 300 -120 {lab=vin}
N -300 -40 -100 -40 {lab=vref}
N -300 40 -100 40 {lab=ibias}
N -140 0 -100 0 {lab=tap}
N 100 -20 140 -20 {lab=vout}
N 100 20 180 20 {lab=gate}
N 180 20 180 -60 {lab=gate}
N 180 -60 240 -60 {lab=gate}
N 300 0 300 20 {lab=vout}
N 300 20 400 20 {lab=vout}
N 400 20 700 20 {lab=vout}
N 400 20 400 100 {lab=vout}
N 560 160 560 120 {lab=sense}
N 560 120 700 120 {lab=sense}
N 620 220 660 220 {lab=tap}
N -300 320 0 320 {lab=vss}
N 0 320 400 320 {lab=vss}
N 400 320 560 320 {lab=vss}
N 0 80 0 320 {lab=vss}
N 400 220 400 320 {lab=vss}
N 560 280 560 320 {lab=vss}
C {error_amp.sym} 0 0 0 0 {name=xamp}
C {pass_array.sym} 300 -60 0 0 {name=xpass}
C {cmim_array.sym} 400 160 0 0 {name=xcap}
C {rppd_ladder.sym} 560 220 0 0 {name=xdiv}
C {iopin.sym} -300 -160 0 1 {name=p1 lab=vin}
C {iopin.sym} -300 320 0 1 {name=p2 lab=vss}
C {iopin.sym} 700 20 0 0 {name=p3 lab=vout}
C {iopin.sym} 700 120 0 0 {name=p4 lab=sense}
C {iopin.sym} -300 -40 0 1 {name=p5 lab=vref}
C {iopin.sym} -300 40 0 1 {name=p6 lab=ibias}
C {lab_pin.sym} -140 0 0 0 {name=l1 sig_type=std_logic lab=tap}
C {lab_pin.sym} 140 -20 0 1 {name=l2 sig_type=std_logic lab=vout}
C {lab_pin.sym} 660 220 0 1 {name=l3 sig_type=std_logic lab=tap}
C {lab_wire.sym} 220 -60 0 0 {name=l4 sig_type=std_logic lab=gate}
