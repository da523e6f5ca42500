v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 80 -20 100 -20 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDDA dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VSSA dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=IB dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=PD dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=RZT1 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=RZT0 dir=in}
T {VDDA} -75 -95 0 0 0.15 0.15 {}
T {VSSA} -75 -75 0 0 0.15 0.15 {}
T {INP} -75 -35 0 0 0.15 0.15 {}
T {INN} -75 -15 0 0 0.15 0.15 {}
T {OUT} 75 -25 0 1 0.15 0.15 {}
T {IB} -75 25 0 0 0.15 0.15 {}
T {PD} -75 45 0 0 0.15 0.15 {}
T {RZT1} -75 65 0 0 0.15 0.15 {}
T {RZT0} -75 85 0 0 0.15 0.15 {}
T {@symname} 0 90 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -130 0 0 0.2 0.2 {hcenter=true}
