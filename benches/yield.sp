numpix yield
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice
.param qhit=600 thit=5u
.save v(hit) v(vdd) v(xcore.xamp.s1) v(xcore.xamp.d) v(temperature)

* circuit temperature as a node, for the saturation limit
btemperature temperature 0 v=temper

.control
shell rm -f yield.txt

* Tie every node to ground through 10 TOhm for this bench alone: without it Newton fails in about
* a quarter of the slow-corner samples, and the transient fallback stops in one of 200. It takes
* about 1 % of the reset current, which no yield criterion is close enough to feel.
option rshunt=1e13

* quiet for 5 us, then 600 e-
* Steps are capped at 20 ns rather than at the 5 ns print step: the same sample fired 1 ns later in
* a quarter of the time.
tran 5n 6.5u 0 20n

* check the input device once settled
let vsd_m1 = 1000 * (v(xcore.xamp.s1) - v(xcore.xamp.d))
meas tran vsd_m1_mv avg vsd_m1 from=1u to=4.9u
meas tran temp_c avg v(temperature) from=1u to=4.9u
echo "vsd_m1_mv $&vsd_m1_mv" >> yield.txt
echo "temp_c $&temp_c" >> yield.txt

* silent before the hit
meas tran supply avg v(vdd) from=0.5u to=4.9u
meas tran quiet_peak max v(hit) from=0.1u to=4.99u
let half = 0.5 * supply
let quiet_pulses = quiet_peak gt half
echo "quiet_pulses $&quiet_pulses" >> yield.txt

* 600 e- at 5 us must fire within 1 us
meas tran fire_peak max v(hit) from=5u to=6.5u
let t_fire_ns = -1
if (fire_peak gt half) and (quiet_peak lt half)
  meas tran t_fire when v(hit)=$&half rise=1 td=5u
  let t_fire_ns = (t_fire - 5u - 1.5n) * 1e9
end
echo "t_fire_ns $&t_fire_ns" >> yield.txt
echo "t_fire_ns = $&t_fire_ns"
.endc
.end
