v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path follower_iso.spice]])"
}
V {}
S {}
E {}
L 4 0 -60 0 -40 {}
L 4 -60 0 -40 0 {}
L 4 0 40 0 60 {}
L 4 40 20 60 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=d dir=inout sim_pinnumber=1}
B 5 -62.5 -2.5 -57.5 2.5 {name=g dir=inout sim_pinnumber=2}
B 5 -2.5 57.5 2.5 62.5 {name=s dir=inout sim_pinnumber=3}
B 5 57.5 17.5 62.5 22.5 {name=vss dir=inout sim_pinnumber=4}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
L 4 -20 -15 -20 15 {}
L 4 -15 -15 -15 15 {}
L 4 -15 -10 0 -10 {}
L 4 0 -10 0 -40 {}
L 4 -15 10 0 10 {}
L 4 0 10 0 40 {}
L 4 -15 0 0 0 {}
L 4 0 0 0 10 {}
L 4 -40 0 -20 0 {}
P 4 4 -5 7.5 0 10 -5 12.5 -5 7.5 {fill=true}
T {d} 5 -37.5 0 0 0.15 0.15 {layer=7}
T {g} -37.5 2.5 0 0 0.15 0.15 {layer=7}
T {s} 5 25 0 0 0.15 0.15 {layer=7}
T {vss} 37.5 7.5 0 1 0.15 0.15 {layer=7}
T {@name} 45 -57.5 0 0 0.2 0.2 {}
T {@symname} 45 45 0 0 0.2 0.2 {}
