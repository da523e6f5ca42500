v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -130 60 -130 {}
L 4 -60 130 60 130 {}
L 4 -60 -130 -60 130 {}
L 4 60 -130 60 130 {}
L 4 -80 -110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -110 80 -110 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=VDDA dir=inout}
B 5 -82.5 -92.5 -77.5 -87.5 {name=VSSA dir=inout}
B 5 -82.5 -72.5 -77.5 -67.5 {name=INP dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=INN dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=CLKC dir=in}
B 5 77.5 -112.5 82.5 -107.5 {name=Q dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=TRIM4 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=TRIM3 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=TRIM2 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=TRIM1 dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=TRIM0 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=HS dir=in}
T {VDDA} -55 -115 0 0 0.15 0.15 {}
T {VSSA} -55 -95 0 0 0.15 0.15 {}
T {INP} -55 -75 0 0 0.15 0.15 {}
T {INN} -55 -55 0 0 0.15 0.15 {}
T {CLKC} -55 -35 0 0 0.15 0.15 {}
T {Q} 55 -115 0 1 0.15 0.15 {}
T {TRIM4} -55 5 0 0 0.15 0.15 {}
T {TRIM3} -55 25 0 0 0.15 0.15 {}
T {TRIM2} -55 45 0 0 0.15 0.15 {}
T {TRIM1} -55 65 0 0 0.15 0.15 {}
T {TRIM0} -55 85 0 0 0.15 0.15 {}
T {HS} -55 105 0 0 0.15 0.15 {}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -150 0 0 0.2 0.2 {hcenter=true}
