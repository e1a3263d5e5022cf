* input stage second harmonic at D
.param iamp=1.5n
.include inbias_fixture.inc
VLOOP replica sense 0
ISIG in 0 DC 0 SIN({iamp} {iamp} 1k) AC 1

.options method=gear reltol=1e-4

.control
* size the sine for 5 mV at D
alter IPH ac = 0
ac lin 1 1k 1k
let rd1k = mag(v(d))
let amp = 5m / rd1k
print rd1k amp
alterparam iamp = $&amp
reset

* run five periods and take the last one
tran 1u 5m
fourier 1k v(d)
.endc
.end
