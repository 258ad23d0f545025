* whole circuit in high gain with the benches' supply and reference
xdut rfin rfout hg 0 vdd iref vdd 0 peggain

vsupply vdd 0 {vdd}
ireference vdd iref 100u

vmode mode 0 {vdd}
rmode mode hg 1k

rsource rfin 0 50
rload rfout 0 50
