numpix reset loop stability
.include benches/sensor.spice
.param nqs=0 cdet_ff=2 probe_current=0

.include benches/supply.spice

* blocks one by one, the loop opened at outa between the amplifier and the reset
xsensor in 0 numpix_sensor cdet={cdet_ff*1f} ileak=0 q=0
xbias iref_bias iref_db iref_thr iref_rst vdd 0 vbp vbn vfb vrst numpix_bias
xamp in outa_amp vdd 0 vbp vbn numpix_amp
xrst in outa vdd 0 vfb vrst numpix_rst
xinj 0 in numpix_inj
xgain2 outa outb vdd 0 iref_db numpix_gain2
xdisc outb outd hitb vdd 0 iref_db iref_thr numpix_disc
xinv1 hitb outd vdd 0 sg13g2_inv_1

* wiring of the drawn core outside the blocks' own estimates, from its extraction
cwire_in in 0 0.9f
cwire_outa outa 0 2.6f

* start Newton near the rest point
.include benches/nodeset_blocks.spice

* Tian probe: voltage then current injection on the amplifier side
vprobe outa_amp outa dc 0 ac {1-probe_current}
iprobe 0 outa_amp dc 0 ac {probe_current}

.control
let pm_worst = 360
foreach size 2 0.5
  alterparam cdet_ff = $size
  alterparam probe_current = 0
  reset
  ac dec 40 1 1g
  let vx = v(outa_amp)
  let ix = i(vprobe)
  set voltage_run = $curplot
  alterparam probe_current = 1
  reset
  ac dec 40 1 1g
  let loop = -1/(1-1/(2*({$voltage_run}.ix*v(outa_amp) - {$voltage_run}.vx*i(vprobe)) + {$voltage_run}.vx + i(vprobe)))
  let loop_mag = abs(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac f_cross when loop_mag=1
  meas ac phase_cross find loop_phase at=f_cross
  let pm = 180 + phase_cross
  echo "pm_cdet_$size = $&pm"
  if pm lt pm_worst
    let pm_worst = pm
  end
end
echo "pm_deg = $&pm_worst"
let pm_ok = pm_worst ge 45
echo "pm_ok = $&pm_ok"
.endc
.end
