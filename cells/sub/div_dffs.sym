v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -20 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=D dir=in}
T {D} -35 -5 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=CK dir=in}
T {CK} -35 15 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=SN dir=in}
T {SN} -35 35 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=Q dir=out}
T {Q} 35 -5 0 1 0.15 0.15 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=QN dir=out}
T {QN} 35 15 0 1 0.15 0.15 {}
L 4 40 40 60 40 {}
B 5 57.5 37.5 62.5 42.5 {name=VDD dir=inout}
T {VDD} 35 35 0 1 0.15 0.15 {}
L 4 40 60 60 60 {}
B 5 57.5 57.5 62.5 62.5 {name=VSS dir=inout}
T {VSS} 35 55 0 1 0.15 0.15 {}
T {@symname} -35 -35 0 0 0.2 0.2 {}
T {@name} -35 85 0 0 0.2 0.2 {}
