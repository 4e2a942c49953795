* written by tersize build: symbol of dac8_core from designs/dac8/sizing.json
v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 -60 100 60 100 {}
L 4 -60 0 -60 100 {}
L 4 60 0 60 100 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 4 80 20 60 20 {}
T {vdd} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 80 40 60 40 {}
T {vss} 55 34 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=d[7:0] dir=in}
L 4 -80 20 -60 20 {}
T {d[7:0]} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=clk dir=in}
L 4 -80 40 -60 40 {}
T {clk} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=iref dir=in}
L 4 -80 60 -60 60 {}
T {iref} -55 54 0 0 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=outp dir=out}
L 4 80 60 60 60 {}
T {outp} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=outn dir=out}
L 4 80 80 60 80 {}
T {outn} 55 74 0 1 0.2 0.2 {}
T {@symname} -40 105 0 0 0.25 0.25 {}
T {@name} -40 -20 0 0 0.25 0.25 {}
