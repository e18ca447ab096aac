v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}

B 4 -60 -60 60 60 {}
L 4 -80 0 -60 0 {}
T {A} -55 -7 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=inout}
L 4 60 0 80 0 {}
T {B} 55 -7 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
T {@name} -55 -75 0 0 0.2 0.2 {}
T {pseudo} -30 -5 0 0 0.2 0.2 {}
