numpix noise
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice
.param thit=1u

* noise analysis input, no signal
inoise 0 in dc 0 ac 1

.control
shell rm -f noise_spectrum.txt gain_*.txt

* output noise at the discriminator input
noise v(xcore.outb) inoise dec 20 1 10g
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

* charge gain from a 10 e- hit, with 100 and 300 e- beside it
foreach charge 10 100 300
  alterparam qhit = $charge
  reset
  tran 1n 20u
  wrdata gain_{$charge}.txt v(xcore.outb)
end
.endc
.end
