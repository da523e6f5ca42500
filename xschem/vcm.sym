v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 110 60 110 {}
L 4 -60 -70 -60 110 {}
L 4 60 -70 60 110 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -30 80 -30 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDDA dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VREF dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSSA dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=PD dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=ST dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=SAMP dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=HS dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=VCM dir=out}
T {VREF} -55 -35 0 0 0.15 0.15 {}
T {VSSA} -55 -15 0 0 0.15 0.15 {}
T {PD} -55 5 0 0 0.15 0.15 {}
T {VCM} 55 -35 0 1 0.15 0.15 {}
T {VDDA} -55 -55 0 0 0.15 0.15 {}
T {ST} -55 25 0 0 0.15 0.15 {}
T {SAMP} -55 45 0 0 0.15 0.15 {}
T {HS} -55 65 0 0 0.15 0.15 {}
T {@symname} 0 90 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -90 0 0 0.2 0.2 {hcenter=true}
