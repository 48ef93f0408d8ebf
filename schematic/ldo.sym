v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 -80 -40 {}
L 4 0 60 0 80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vin dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=2}
B 5 97.5 -22.5 102.5 -17.5 {name=vout dir=inout sim_pinnumber=3}
B 5 97.5 17.5 102.5 22.5 {name=sense dir=inout sim_pinnumber=4}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=inout sim_pinnumber=5}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=inout sim_pinnumber=6}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {vin} -75 -47.5 0 0 0.15 0.15 {layer=7}
T {vss} 5 42.5 0 0 0.15 0.15 {layer=7}
T {vout} 75 -27.5 0 1 0.15 0.15 {layer=7}
T {sense} 75 12.5 0 1 0.15 0.15 {layer=7}
T {vref} -75 -7.5 0 0 0.15 0.15 {layer=7}
T {ibias} -75 32.5 0 0 0.15 0.15 {layer=7}
T {LDO} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -77.5 0 0 0.2 0.2 {}
T {@symname} 85 65 0 0 0.2 0.2 {}
