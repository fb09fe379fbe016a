numpix noise
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice
.param thit=1u

* noise analysis input, no signal
inoise 0 in dc 0 ac 1

.control
shell rm -f noise_*.txt gain_*.txt contributors_outb.txt

* output noise at the discriminator input, with each device's share
noise v(xcore.outb) inoise dec 20 1 10g 1
setplot noise1
wrdata noise_outb.txt onoise_spectrum
setplot noise2
print all > contributors_outb.txt

* output noise at the amplifier output
noise v(xcore.outa) inoise dec 20 1 10g
setplot noise3
wrdata noise_outa.txt onoise_spectrum

* charge gain from a 10 e- hit, with 100 and 300 e- beside it
foreach charge 10 100 300
  alterparam qhit = $charge
  reset
  tran 1n 20u
  wrdata gain_outb_{$charge}.txt v(xcore.outb)
  wrdata gain_outa_{$charge}.txt v(xcore.outa)
end
.endc
.end
