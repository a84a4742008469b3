v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist escal_esd_primary"
template="name=X1 spiceprefix="
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 7 -80 0 -60 0 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PAD dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 65 -50 0 0 0.2 0.2 {}
T {PAD} -55 -5 0 0 0.15 0.15 {}
