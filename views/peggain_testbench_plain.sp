peggain testbench, drawn blocks with the coils and the strap placed by hand

.include ../build/views/models_tt.spice
.include ../netlist/coil.sp
.include ../netlist/tuned_load.sp
.include ../netlist/peggain_core.sp

* blocks
xcore rfin gate_feed g1 src out_core hg mg en iref vdd 0 peggain_core
xload out_load rfout vdd vload 0 tuned_load

* topmetal2 strap, 5 by 8 um at 0.011 ohm/sq (0.625 square)
rstrap out_core out_load 6.875m

* coils
xlg gate_feed g1 coil l=8.8n q=10
xls src 0 coil l=0.5n q=10
xlload vload out_load coil l=4.2n q=10
xlout rfout 0 coil l=8n q=10

* the source has 2 v of emf into 50 ohm, so s21 is the voltage at rfout
vsource source 0 dc 0 ac 2
rsource source rfin 50
rload rfout 0 50

* supply wiring and reference
vsupply supply 0 {vdd}
lsupply supply wiring 1n
rsupply wiring vdd 0.2
ireference supply iref 100u

* mode pins, high gain
.param hg_level=1 mg_level=0 en_level=1
vhg hg_drive 0 {hg_level*vdd}
rhg hg_drive hg 1k
vmg mg_drive 0 {mg_level*vdd}
rmg mg_drive mg 1k
ven en_drive 0 {en_level*vdd}
ren en_drive en 1k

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
.endc

.end
