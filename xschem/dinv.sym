v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -30 80 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDDA dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSSA dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=A dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=Y dir=out}
T {VDDA} -55 -35 0 0 0.15 0.15 {}
T {VSSA} -55 -15 0 0 0.15 0.15 {}
T {A} -55 5 0 0 0.15 0.15 {}
T {Y} 55 -35 0 1 0.15 0.15 {}
T {@symname} 0 30 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -70 0 0 0.2 0.2 {hcenter=true}
