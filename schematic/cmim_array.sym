v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path cmim_array.spice]])"
}
V {}
S {}
E {}
L 4 0 -60 0 -5 {}
L 4 0 5 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=top dir=inout sim_pinnumber=1}
B 5 -2.5 57.5 2.5 62.5 {name=bot dir=inout sim_pinnumber=2}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
L 4 -25 -5 25 -5 {}
L 4 -25 5 25 5 {}
T {top} 5 -37.5 0 0 0.15 0.15 {layer=7}
T {bot} 5 25 0 0 0.15 0.15 {layer=7}
T {@name} 45 -57.5 0 0 0.2 0.2 {}
T {@symname} 45 45 0 0 0.2 0.2 {}
