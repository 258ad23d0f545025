peggain high-gain s21 over supply and temperature

.include ../netlist/peggain.sp

xdut rfin rfout hg 0 vdd iref vdd 0 peggain

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}
ireference supply iref 100u

vmode mode 0 {vdd}
rmode mode hg 1k

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.csparam Rbase=50

.control
echo supply_volts celsius s21_db > spread.txt

foreach supply_volts 1.08 1.20 1.32
  foreach celsius -40 27 125
    alterparam vdd = $supply_volts
    reset
    option temp = $celsius
    sp lin 1 2.5g 2.5g
    let s21_db = db(s_2_1)
    echo $supply_volts $celsius $&s21_db >> spread.txt
  end
end
.endc

.end
