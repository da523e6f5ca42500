v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 130 60 130 {}
L 4 -60 -90 -60 130 {}
L 4 60 -90 60 130 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 60 -70 80 -70 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VDDA dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSSA dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VIN dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VREF dir=inout}
B 5 77.5 -72.5 82.5 -67.5 {name=BP dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=D dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=TN dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=TP dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=EN dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=ENB dir=in}
T {VDDA} -55 -75 0 0 0.15 0.15 {}
T {VSSA} -55 -55 0 0 0.15 0.15 {}
T {VIN} -55 -35 0 0 0.15 0.15 {}
T {VREF} -55 -15 0 0 0.15 0.15 {}
T {BP} 55 -75 0 1 0.15 0.15 {}
T {D} -55 25 0 0 0.15 0.15 {}
T {TN} -55 45 0 0 0.15 0.15 {}
T {TP} -55 65 0 0 0.15 0.15 {}
T {EN} -55 85 0 0 0.15 0.15 {}
T {ENB} -55 105 0 0 0.15 0.15 {}
T {@symname} 0 140 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -110 0 0 0.2 0.2 {hcenter=true}
