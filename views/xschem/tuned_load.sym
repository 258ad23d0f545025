v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="X@name @@out @@rfout @@vdd @@vload @@vss tuned_load"
template="name=load"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 0 -80 0 -60 {}
L 4 -40 60 -40 80 {}
L 4 40 60 40 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=out dir=inout pinnumber=1}
B 5 97.5 -22.5 102.5 -17.5 {name=rfout dir=inout pinnumber=2}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout pinnumber=3}
B 5 -42.5 77.5 -37.5 82.5 {name=vload dir=inout pinnumber=4}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout pinnumber=5}
T {out} -75 -27.5 0 0 0.2 0.2 {}
T {rfout} 75 -27.5 0 1 0.2 0.2 {}
T {vdd} -10 -55 0 0 0.2 0.2 {}
T {vload} -40 55 3 0 0.2 0.2 {}
T {vss} 40 55 3 0 0.2 0.2 {}
T {@symname} -45 0 0 0 0.3 0.3 {}
T {@name} 85 -60 0 0 0.25 0.25 {}
