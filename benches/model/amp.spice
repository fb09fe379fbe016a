* numpix model bench: amplifier with its reset loop
.include benches/sensor.spice
.include benches/supply.spice
.param cdet_ff=2 ileak_pa=0 qhit=0 thit=1u nqs=0
.csparam qtransfer=3000
.csparam qslope=2000

* sensor, injection capacitor at rest behind its 1 kohm
xsensor in 0 numpix_sensor cdet={cdet_ff*1f} ileak={ileak_pa*1p} q={qhit} t0={thit}
rinj inj 0 1k

* bank, amplifier and reset loop, with stage 2 as the load of outa
xbias iref_bias iref_db iref_thr iref_rst vdd 0 vbp vbn vfb vrst numpix_bias
xamp in outa vdd 0 vbp vbn numpix_amp
xrst in outa vdd 0 vfb vrst numpix_rst
xinj inj in numpix_inj
xgain2 outa outb vdd 0 iref_db numpix_gain2
.save v(outa) v(vdd)

.control
* rest point and the reset current the loop carries
op
let ireset_pa = 1e12 * @n.xrst.xm6.nsg13_lv_pmos[ids]
let outa_base_v = v(outa)
echo "ireset_pa = $&ireset_pa"
echo "outa_base_v = $&outa_base_v"

* peak of fast hits, and the peaking time of a small one
foreach charge 25 50 100 150 200 250 300 350 400 500 600 800 1000 1200 1600 2000
  alterparam qhit = $charge
  reset
  tran 1n 3u 0 5n
  meas tran base avg v(outa) from=0.5u to=0.95u
  meas tran t_peak max_at v(outa) from=1u to=3u
  meas tran peak max v(outa) from=1u to=3u
  let peak_mv = 1000 * (peak - base)
  echo "peak_{$charge}_mv = $&peak_mv"
  if $charge eq 100
    let peaking_ns = (t_peak - 1u - 1.5n) * 1e9
    echo "peaking_ns = $&peaking_ns"
  end
end

* Two large hits: the lag between their discharges gives the reset current that the input node
* sees, junction leakage included, and the larger one traces the charge-to-output transfer.
alterparam qhit = $&qslope
reset
tran 5n 60u 0 20n
wrdata discharge.txt v(outa)
echo "slope_q_e = $&qslope"
alterparam qhit = $&qtransfer
reset
tran 5n 60u 0 20n
wrdata transfer.txt v(outa)
echo "transfer_q_e = $&qtransfer"
.endc
