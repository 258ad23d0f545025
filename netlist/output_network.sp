* tuned load with its coils, and the l-match to 50 ohm

.subckt output_network out rfout vdd vss
* tank coil, centred near 2.5 ghz with the m2 drain and the l-match
xlload vload out coil l=4.2n
* shunt arm of the output match, also the dc path of rfout
xlout rfout vss coil l=8n

xload out rfout vdd vload vss tuned_load
.ends output_network
