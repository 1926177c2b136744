v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=i_p dir=in}
L 4 -150 -50 -130 -50 {}
T {i_p} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=i_n dir=in}
L 4 -150 -30 -130 -30 {}
T {i_n} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=q_p dir=in}
L 4 -150 -10 -130 -10 {}
T {q_p} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=q_n dir=in}
L 4 -150 10 -130 10 {}
T {q_n} -125 6 0 0 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=oi_p dir=out}
L 4 130 -50 150 -50 {}
T {oi_p} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=oi_n dir=out}
L 4 130 -30 150 -30 {}
T {oi_n} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=oq_p dir=out}
L 4 130 -10 150 -10 {}
T {oq_p} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=oq_n dir=out}
L 4 130 10 150 10 {}
T {oq_n} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=ibias dir=in}
L 4 -150 30 -130 30 {}
T {ibias} -125 26 0 0 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=vdd dir=inout}
L 7 130 30 150 30 {}
T {vdd} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=vss dir=inout}
L 7 130 50 150 50 {}
T {vss} 125 46 0 1 0.2 0.2 {}
