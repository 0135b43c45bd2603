v {xschem version=3.4.8RC file_version=1.3}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 7 -80 -80 -60 -80 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 0 -60 0 {}
L 7 -80 40 -60 40 {}
L 7 -80 80 -60 80 {}
L 7 60 -80 80 -80 {}
L 7 60 -40 80 -40 {}
L 7 60 40 80 40 {}
L 7 60 80 80 80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=d dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=en dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=enb dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ck dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=ckb dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=q dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=qb dir=out}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 -120 0 0 0.2 0.2 {}
