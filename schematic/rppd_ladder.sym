v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path rppd_ladder.spice]])"
}
V {}
S {}
E {}
L 4 0 -60 0 -25 {}
L 4 10 0 60 0 {}
L 4 0 25 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=top dir=inout sim_pinnumber=1}
B 5 57.5 -2.5 62.5 2.5 {name=tap dir=inout sim_pinnumber=2}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout sim_pinnumber=3}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
P 4 5 -10 -25 10 -25 10 25 -10 25 -10 -25 {}
T {top} 5 -38.75 0 0 0.15 0.15 {layer=7}
T {tap} 15 -12.5 0 0 0.15 0.15 {layer=7}
T {vss} 5 27.5 0 0 0.15 0.15 {layer=7}
T {@name} 45 -57.5 0 0 0.2 0.2 {}
T {@symname} 45 45 0 0 0.2 0.2 {}
