cubic amplifier under an out-of-band blocker
* y = 10 x - 166 x^3, written as a product because ngspice pow() of a negative base is not a cube
.param settle=6n
vwanted wanted 0 sin(0 {2*sqrt(2*50*1e-3*10^(-40/10))} 2.5g)
vblocker source wanted sin(0 0 1.9g)
rsource source rfin 50
rin rfin 0 50
bamp rfout 0 v = 10*v(rfin) - 166*v(rfin)*v(rfin)*v(rfin)
rload rfout 0 50
.csparam settle_time = {settle}
