v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path pass_array.spice]])"
}
V {}
S {}
E {}
L 4 0 -60 0 -40 {}
L 4 -60 0 -40 0 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vin dir=inout sim_pinnumber=1}
B 5 -62.5 -2.5 {name=gate dir=inout sim_pinnumber=2}
B 5 -2.5 57.5 2.5 62.5 {name=vout dir=inout sim_pinnumber=3}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
L 4 -20 -15 -20 15 {}
L 4 -15 -15 -15 15 {}
L 4 -15 -10 0 -10 {}
L 4 0 -10 0 -40 {}
L 4 -15 10 0 10 {}
L 4 0 10 0 40 {}
L 4 -40 0 -27.5 0 {}
A 4 -23.75 0 3.75 0 360 {}
T {vin} 5 -37.5 0 0 0.15 0.15 {layer=7}
T {gate} -37.5 5 0 0 0.15 0.15 {layer=7}
T {vout} 5 25 0 0 0.15 0.15 {layer=7}
T {@name} 45 -57.5 0 0 0.2 0.2 {}
T {@symname} 45 45 0 0 0.2 0.2 {}
