v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 -100 200 100 200 {}
L 4 -100 -200 -100 200 {}
L 4 100 -200 100 200 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 105 -225 0 0 0.2 0.2 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
L 7 0 -220 0 -200 {}
T {VDD} 5 -195 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
L 7 0 220 0 200 {}
T {VSS} 5 185 0 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=PG dir=in}
L 7 -120 -160 -100 -160 {}
T {PG} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=D0 dir=in}
L 7 -120 -80 -100 -80 {}
T {D0} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=D1 dir=in}
L 7 -120 -40 -100 -40 {}
T {D1} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=D2 dir=in}
L 7 -120 0 -100 0 {}
T {D2} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=D3 dir=in}
L 7 -120 40 -100 40 {}
T {D3} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=D4 dir=in}
L 7 -120 80 -100 80 {}
T {D4} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=D5 dir=in}
L 7 -120 120 -100 120 {}
T {D5} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=PDB dir=in}
L 7 -120 160 -100 160 {}
T {PDB} -95 154 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=I2P dir=out}
L 7 120 -40 100 -40 {}
T {I2P} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=I2N dir=out}
L 7 120 40 100 40 {}
T {I2N} 95 34 0 1 0.2 0.2 {}
