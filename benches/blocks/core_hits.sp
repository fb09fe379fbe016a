Core hits with hit coupled back to the input
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include cells/numpix_bias.spice
.include cells/numpix_bias_stage2.spice
.include cells/numpix_amp.spice
.include cells/numpix_rst.spice
.include cells/numpix_inj.spice
.include cells/numpix_gain2.spice
.include cells/numpix_disc.spice
.include benches/sensor.spice
.include cells/numpix_core.spice
.temp 27
.options abstol=1e-16 gmin=1e-15 reltol=1e-4 method=gear
.param vsup=1.2
.param vdd=vsup
.include benches/frame.spice
.param qhit=1200 thit=5u chit=20a

* layout coupling from hit back to the electrode
c_hit_in hit in {chit}
.save v(hit) v(vdd) v(in) v(xcore.outa) v(xcore.outb) v(xcore.xgain2.x) v(xcore.xgain2.w2)

.control
set noaskquit
op
echo "x_rest_v = $&v(xcore.xgain2.x) outa_rest_v = $&v(xcore.outa)"

* one hit per charge, count the pulses
foreach charge 360 1200 10000
  alterparam qhit = $charge
  reset
  tran 5n 80u
  meas tran supply avg v(vdd) from=1u to=4.9u
  let half = 0.5 * supply
  let above = v(hit) gt half
  let edges = 0
  let k = 1
  while k lt length(above)
    if above[k] gt above[k-1]
      let edges = edges + 1
    end
    let k = k + 1
  end
  meas tran t_on when v(hit)=half rise=1
  meas tran t_off when v(hit)=half fall=last
  let tot_us = (t_off - t_on)*1e6
  meas tran hit_end max v(hit) from=79u to=80u
  echo "charge $charge: pulses = $&edges tot_us = $&tot_us hit_end_v = $&hit_end"
end
.endc
.end
