v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VIN dir=inout}
L 4 -80 -40 -60 -40 {}
T {VIN} -55 -45 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
L 4 -80 0 -60 0 {}
T {CLK} -55 -5 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VOUT dir=inout}
L 4 80 0 60 0 {}
T {VOUT} 55 -5 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -80 40 -60 40 {}
T {VSS} -55 35 0 0 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
