* numpix injection capacitor
.subckt numpix_inj inj in

* smallest legal MIM (MIM.a, MIM.f), top plate on in
XC1 in inj cap_cmim w=1.14u l=1.15u
.ends numpix_inj
