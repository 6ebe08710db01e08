v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 100 -80 100 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=INP dir=in}
L 4 -100 10 -80 10 {}
T {INP} -75 3 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=INN dir=in}
L 4 -100 30 -80 30 {}
T {INN} -75 23 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=OUT dir=out}
L 4 100 10 80 10 {}
T {OUT} 75 3 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=IB dir=inout}
L 4 100 30 80 30 {}
T {IB} 75 23 0 1 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=HOLD dir=in}
L 4 -100 50 -80 50 {}
T {HOLD} -75 43 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=VCTL dir=inout}
L 4 100 50 80 50 {}
T {VCTL} 75 43 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=VSS dir=inout}
L 4 100 70 80 70 {}
T {VSS} 75 63 0 1 0.2 0.2 {}
T {@symname} -40 105 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
