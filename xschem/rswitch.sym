v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=on dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=onb dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=ns dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=ps dir=inout}
B 5 57.5 37.5 62.5 42.5 {name=y dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 0 -100 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 62 0 0 0.15 0.15 {}
T {on} -55 -47 0 0 0.15 0.15 {}
T {onb} -55 -7 0 0 0.15 0.15 {}
T {ns} 40 -47 0 0 0.15 0.15 {}
T {ps} 40 -7 0 0 0.15 0.15 {}
T {y} 45 33 0 0 0.15 0.15 {}
