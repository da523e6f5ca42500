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
L 4 60 -110 80 -110 {}
B 5 77.5 -112.5 82.5 -107.5 {name=TOP dir=inout}
T {TOP} 55 -115 0 1 0.15 0.15 {}
L 4 60 -90 80 -90 {}
B 5 77.5 -92.5 82.5 -87.5 {name=L dir=inout}
T {L} 55 -95 0 1 0.15 0.15 {}
L 4 -80 -110 -60 -110 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=B9 dir=inout}
T {B9} -55 -115 0 0 0.15 0.15 {}
L 4 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=B8 dir=inout}
T {B8} -55 -95 0 0 0.15 0.15 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=B7 dir=inout}
T {B7} -55 -75 0 0 0.15 0.15 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=B6 dir=inout}
T {B6} -55 -55 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=B5 dir=inout}
T {B5} -55 -35 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=B4 dir=inout}
T {B4} -55 -15 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=B3 dir=inout}
T {B3} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=B2 dir=inout}
T {B2} -55 25 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=B1 dir=inout}
T {B1} -55 45 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=B0 dir=inout}
T {B0} -55 65 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=BD dir=inout}
T {BD} -55 85 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=BS dir=inout}
T {BS} -55 105 0 0 0.15 0.15 {}
L 4 60 110 80 110 {}
B 5 77.5 107.5 82.5 112.5 {name=VSSA dir=inout}
T {VSSA} 55 105 0 1 0.15 0.15 {}
T {@symname} 0 120 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -150 0 0 0.2 0.2 {hcenter=true}
