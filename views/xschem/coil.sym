v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="X@name @@a @@b coil l=@l q=@q"
template="name=l1 l=1n q=10"
}
V {}
S {}
E {}
L 4 0 -30 0 -22.5 {}
L 4 0 22.5 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout pinnumber=1}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout pinnumber=2}
A 4 0 15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 -15 7.5 90 180 {}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
T {l=@l} 15 -6.25 0 0 0.2 0.2 {}
T {q=@q} 15 6.25 0 0 0.2 0.2 {}
