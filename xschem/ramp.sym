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
L 4 -100 190 100 190 {}
L 4 -100 -10 -100 190 {}
L 4 100 -10 100 190 {}
T {@symname} -40 195 0 0 0.3 0.3 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=CLK dir=in}
T {CLK} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=IB dir=inout}
T {IB} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=RAMP dir=out}
T {RAMP} -95 44 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=RST dir=out}
T {RST} -95 64 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=CLKOK dir=out}
T {CLKOK} -95 84 0 0 0.2 0.2 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=ISS dir=out}
T {ISS} -95 104 0 0 0.2 0.2 {}
L 7 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=VMID dir=inout}
T {VMID} -95 124 0 0 0.2 0.2 {}
L 7 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=VCTL dir=inout}
T {VCTL} -95 144 0 0 0.2 0.2 {}
L 7 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=VSS dir=inout}
T {VSS} -95 164 0 0 0.2 0.2 {}
