* numpix sensor model
.subckt numpix_sensor in vss cdet=2f ileak=0 q=1200 t0=5u

* electrode capacitance
cdet in vss {cdet}

* leakage out of the electrode
ileak in vss {ileak}

* collected electrons, trapezoid with 1 ns edges and 1 ns top
ihit in vss pulse(0 {q*1.602e-19/2n} {t0} 1n 1n 1n 1)
.ends numpix_sensor
