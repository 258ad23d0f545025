v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="X@name @@rfin @@gate_feed @@g1 @@src @@out @@hg @@mg @@en @@iref @@vdd @@vss peggain_core"
template="name=core"
}
V {}
S {}
E {}
L 4 -140 -100 140 -100 {}
L 4 140 -100 140 100 {}
L 4 140 100 -140 100 {}
L 4 -140 100 -140 -100 {}
L 4 -160 -60 -140 -60 {}
L 4 -160 0 -140 0 {}
L 4 -160 20 -140 20 {}
L 4 -160 40 -140 40 {}
L 4 -160 60 -140 60 {}
L 4 140 -60 160 -60 {}
L 4 0 -120 0 -100 {}
L 4 -80 100 -80 120 {}
L 4 -40 100 -40 120 {}
L 4 0 100 0 120 {}
L 4 80 100 80 120 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=rfin dir=inout pinnumber=1}
B 5 -82.5 117.5 -77.5 122.5 {name=gate_feed dir=inout pinnumber=2}
B 5 -42.5 117.5 -37.5 122.5 {name=g1 dir=inout pinnumber=3}
B 5 -2.5 117.5 2.5 122.5 {name=src dir=inout pinnumber=4}
B 5 157.5 -62.5 162.5 -57.5 {name=out dir=inout pinnumber=5}
B 5 -162.5 -2.5 -157.5 2.5 {name=hg dir=in pinnumber=6}
B 5 -162.5 17.5 -157.5 22.5 {name=mg dir=in pinnumber=7}
B 5 -162.5 37.5 -157.5 42.5 {name=en dir=in pinnumber=8}
B 5 -162.5 57.5 -157.5 62.5 {name=iref dir=inout pinnumber=9}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout pinnumber=10}
B 5 77.5 117.5 82.5 122.5 {name=vss dir=inout pinnumber=11}
T {rfin} -135 -67.5 0 0 0.2 0.2 {}
T {hg} -135 -7.5 0 0 0.2 0.2 {}
T {mg} -135 12.5 0 0 0.2 0.2 {}
T {en} -135 32.5 0 0 0.2 0.2 {}
T {iref} -135 52.5 0 0 0.2 0.2 {}
T {out} 135 -67.5 0 1 0.2 0.2 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {gate_feed} -80 95 3 0 0.2 0.2 {}
T {g1} -40 95 3 0 0.2 0.2 {}
T {src} 0 95 3 0 0.2 0.2 {}
T {vss} 80 95 3 0 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 145 -100 0 0 0.25 0.25 {}
