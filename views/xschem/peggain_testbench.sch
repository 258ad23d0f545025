v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -210 -60 -160 -60 {lab=rfin}
N -300 -60 -270 -60 {lab=source}
N -80 120 -80 150 {lab=gate_feed}
N -80 210 -40 210 {lab=g1}
N -40 120 -40 210 {lab=g1}
N 0 120 0 150 {lab=src}
N 160 -60 210 -60 {lab=out_core}
N 270 -60 320 -60 {lab=out_load}
N 380 40 380 70 {lab=vload}
N 520 -60 600 -60 {lab=rfout}
N 600 -60 600 -30 {lab=rfout}
N 600 -60 680 -60 {lab=rfout}
N 680 -60 680 -30 {lab=rfout}
N -640 200 -610 200 {lab=hg_drive}
N -480 200 -450 200 {lab=mg_drive}
N -320 200 -290 200 {lab=en_drive}
N -640 400 -610 400 {lab=supply}
N -550 400 -510 400 {lab=wiring}
C {peggain_core.sym} 0 0 0 0 {name=core}
C {tuned_load.sym} 420 -40 0 0 {name=load}
C {res.sym} 240 -60 1 0 {name=rstrap
value=6.875m
footprint=1206
device=resistor
m=1}
C {coil.sym} -80 180 0 0 {name=lg l=8.8n q=10}
C {coil.sym} 0 180 0 0 {name=ls l=0.5n q=10}
C {coil.sym} 380 100 0 0 {name=lload l=4.2n q=10}
C {coil.sym} 600 0 0 0 {name=lout l=8n q=10}
C {vsource.sym} -300 -30 0 0 {name=vsource value="dc 0 ac 2" savecurrent=false}
C {res.sym} -240 -60 1 0 {name=rsource
value=50
footprint=1206
device=resistor
m=1}
C {res.sym} 680 0 0 0 {name=rload
value=50
footprint=1206
device=resistor
m=1}
C {vsource.sym} -640 430 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {ind.sym} -580 400 1 0 {name=lsupply
m=1
value=1n
footprint=1206
device=inductor}
C {res.sym} -480 400 1 0 {name=rsupply
value=0.2
footprint=1206
device=resistor
m=1}
C {isource.sym} -380 430 0 0 {name=ireference value=100u}
C {vsource.sym} -640 230 0 0 {name=vhg value=\{hg_level*vdd\} savecurrent=false}
C {res.sym} -580 200 1 0 {name=rhg
value=1k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -480 230 0 0 {name=vmg value=\{mg_level*vdd\} savecurrent=false}
C {res.sym} -420 200 1 0 {name=rmg
value=1k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -320 230 0 0 {name=ven value=\{en_level*vdd\} savecurrent=false}
C {res.sym} -260 200 1 0 {name=ren
value=1k
footprint=1206
device=resistor
m=1}
C {gnd.sym} 80 120 0 0 {name=l1 lab=GND}
C {gnd.sym} 0 210 0 0 {name=l2 lab=GND}
C {gnd.sym} 460 40 0 0 {name=l3 lab=GND}
C {gnd.sym} 600 30 0 0 {name=l4 lab=GND}
C {gnd.sym} 680 30 0 0 {name=l5 lab=GND}
C {gnd.sym} -300 0 0 0 {name=l6 lab=GND}
C {gnd.sym} -640 260 0 0 {name=l7 lab=GND}
C {gnd.sym} -480 260 0 0 {name=l8 lab=GND}
C {gnd.sym} -320 260 0 0 {name=l9 lab=GND}
C {gnd.sym} -640 460 0 0 {name=l10 lab=GND}
C {lab_pin.sym} -160 -60 0 1 {name=p1 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -300 -60 0 0 {name=p2 sig_type=std_logic lab=source}
C {lab_pin.sym} -160 0 0 0 {name=p3 sig_type=std_logic lab=hg}
C {lab_pin.sym} -160 20 0 0 {name=p4 sig_type=std_logic lab=mg}
C {lab_pin.sym} -160 40 0 0 {name=p5 sig_type=std_logic lab=en}
C {lab_pin.sym} -160 60 0 0 {name=p6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 -120 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -60 0 1 {name=p8 sig_type=std_logic lab=out_core}
C {lab_pin.sym} 320 -60 0 0 {name=p9 sig_type=std_logic lab=out_load}
C {lab_pin.sym} 420 -120 0 0 {name=p10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 130 0 0 {name=p11 sig_type=std_logic lab=out_load}
C {lab_pin.sym} 520 -60 0 0 {name=p12 sig_type=std_logic lab=rfout}
C {lab_pin.sym} -550 200 0 1 {name=p13 sig_type=std_logic lab=hg}
C {lab_pin.sym} -390 200 0 1 {name=p14 sig_type=std_logic lab=mg}
C {lab_pin.sym} -230 200 0 1 {name=p15 sig_type=std_logic lab=en}
C {lab_pin.sym} -640 200 0 0 {name=p16 sig_type=std_logic lab=hg_drive}
C {lab_pin.sym} -480 200 0 0 {name=p17 sig_type=std_logic lab=mg_drive}
C {lab_pin.sym} -320 200 0 0 {name=p18 sig_type=std_logic lab=en_drive}
C {lab_pin.sym} -640 400 0 0 {name=p19 sig_type=std_logic lab=supply}
C {lab_pin.sym} -510 400 0 0 {name=p20 sig_type=std_logic lab=wiring}
C {lab_pin.sym} -450 400 0 1 {name=p21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 400 0 0 {name=p22 sig_type=std_logic lab=supply}
C {lab_pin.sym} -380 460 0 0 {name=p23 sig_type=std_logic lab=iref}
C {lab_pin.sym} -80 120 0 0 {name=p24 sig_type=std_logic lab=gate_feed}
C {lab_pin.sym} -40 120 0 1 {name=p25 sig_type=std_logic lab=g1}
C {lab_pin.sym} 0 120 0 1 {name=p26 sig_type=std_logic lab=src}
C {lab_pin.sym} 380 40 0 0 {name=p27 sig_type=std_logic lab=vload}
C {code_shown.sym} -660 -400 0 0 {name=MODELS only_toplevel=true
value=".include models_tt.spice"}
C {code_shown.sym} -660 -300 0 0 {name=BLOCKS only_toplevel=true
value=".include ../../netlist/coil.sp
.include ../../netlist/tuned_load.sp
.include ../../netlist/peggain_core.sp"}
C {code_shown.sym} 40 -400 0 0 {name=CONTROL only_toplevel=true
value=".param hg_level=1 mg_level=0 en_level=1

.control
set numdgt=8

ac lin 1 2.5g 2.5g
let s21_high_db = db(v(rfout))
print s21_high_db

* mid gain takes hg and mg high. mg alone with hg low gives low gain
alterparam mg_level=1
reset
ac lin 1 2.5g 2.5g
let s21_mid_db = db(v(rfout))
print s21_mid_db

alterparam hg_level=0
alterparam mg_level=0
reset
ac lin 1 2.5g 2.5g
let s21_low_db = db(v(rfout))
print s21_low_db
.endc"}
