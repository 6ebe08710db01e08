v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 70 100 70 {}
L 4 -100 -10 -100 70 {}
L 4 100 -10 100 70 {}
T {@symname} -40 75 0 0 0.3 0.3 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VIN dir=inout}
T {VIN} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
T {VSS} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VCTL dir=inout}
T {VCTL} -95 44 0 0 0.2 0.2 {}
