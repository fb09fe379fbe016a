numpix transient for the datasheet
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice
.param qhit=600 thit=2u
.save v(in) v(xcore.outa) v(xcore.outb) v(hit)

.control
* hits of twice and four times the nominal threshold
foreach charge 600 1200
  alterparam qhit = $charge
  reset
  tran 5n 30u 0 20n
  wrdata transient_{$charge}.txt v(in) v(xcore.outa) v(xcore.outb) v(hit)
  meas tran hit_peak max v(hit)
  echo "hit_peak_{$charge}_v = $&hit_peak"
end
.endc
.end
