* pseudores I-V, small-signal resistance and noise
* Include the netlisted schematic with its .subckt line enabled
.include ../../build/cells/pseudores.spice
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 itl1=500

* Drive A, hold B at ground
VA a 0 dc 0 ac 1 pwl(0 0 1 0)
XP a 0 pseudores

* Bias a copy through 1 TOhm of noiseless load for .noise
VN n 0 0 ac 1
XPN n m pseudores
CM m 0 0.25p

.control
* Measure resistance at 0 V
ac lin 1 0.01 0.01
let r0 = 1/real(-i(VA))
echo "pseudores_iv: R at 0 V (GOhm)"
print r0/1e9

* Sweep the I-V by a slow ramp, which converges where a .dc sweep at femtoamps does not
alter VA dc = 0
alter @VA[pwl] = [ 0 0 10000 0.4 20000 0 30000 -0.4 ]
tran 10 30000 0 20
let ia = -i(VA)*1e12
echo "pseudores_iv: V (V), I (pA), incremental R over the next 20 mV toward 0 (GOhm)"
meas tran ip1 find ia at=500
meas tran ipz1 find ia at=0
meas tran in1 find ia at=20500
meas tran inz1 find ia at=20000
let rp1 = 0.02/(ip1 - ipz1)*1e3
let rn1 = 0.02/(inz1 - in1)*1e3
echo "iv 0.02 $&ip1 $&rp1"
echo "iv -0.02 $&in1 $&rn1"
meas tran ip2 find ia at=1000
meas tran ipz2 find ia at=500
meas tran in2 find ia at=21000
meas tran inz2 find ia at=20500
let rp2 = 0.02/(ip2 - ipz2)*1e3
let rn2 = 0.02/(inz2 - in2)*1e3
echo "iv 0.04 $&ip2 $&rp2"
echo "iv -0.04 $&in2 $&rn2"
meas tran ip3 find ia at=1500
meas tran ipz3 find ia at=1000
meas tran in3 find ia at=21500
meas tran inz3 find ia at=21000
let rp3 = 0.02/(ip3 - ipz3)*1e3
let rn3 = 0.02/(inz3 - in3)*1e3
echo "iv 0.06 $&ip3 $&rp3"
echo "iv -0.06 $&in3 $&rn3"
meas tran ip4 find ia at=2000
meas tran ipz4 find ia at=1500
meas tran in4 find ia at=22000
meas tran inz4 find ia at=21500
let rp4 = 0.02/(ip4 - ipz4)*1e3
let rn4 = 0.02/(inz4 - in4)*1e3
echo "iv 0.08 $&ip4 $&rp4"
echo "iv -0.08 $&in4 $&rn4"
meas tran ip5 find ia at=2500
meas tran ipz5 find ia at=2000
meas tran in5 find ia at=22500
meas tran inz5 find ia at=22000
let rp5 = 0.02/(ip5 - ipz5)*1e3
let rn5 = 0.02/(inz5 - in5)*1e3
echo "iv 0.10 $&ip5 $&rp5"
echo "iv -0.10 $&in5 $&rn5"
meas tran ip6 find ia at=3000
meas tran ipz6 find ia at=2500
meas tran in6 find ia at=23000
meas tran inz6 find ia at=22500
let rp6 = 0.02/(ip6 - ipz6)*1e3
let rn6 = 0.02/(inz6 - in6)*1e3
echo "iv 0.12 $&ip6 $&rp6"
echo "iv -0.12 $&in6 $&rn6"
meas tran ip7 find ia at=3500
meas tran ipz7 find ia at=3000
meas tran in7 find ia at=23500
meas tran inz7 find ia at=23000
let rp7 = 0.02/(ip7 - ipz7)*1e3
let rn7 = 0.02/(inz7 - in7)*1e3
echo "iv 0.14 $&ip7 $&rp7"
echo "iv -0.14 $&in7 $&rn7"
meas tran ip8 find ia at=4000
meas tran ipz8 find ia at=3500
meas tran in8 find ia at=24000
meas tran inz8 find ia at=23500
let rp8 = 0.02/(ip8 - ipz8)*1e3
let rn8 = 0.02/(inz8 - in8)*1e3
echo "iv 0.16 $&ip8 $&rp8"
echo "iv -0.16 $&in8 $&rn8"
meas tran ip9 find ia at=4500
meas tran ipz9 find ia at=4000
meas tran in9 find ia at=24500
meas tran inz9 find ia at=24000
let rp9 = 0.02/(ip9 - ipz9)*1e3
let rn9 = 0.02/(inz9 - in9)*1e3
echo "iv 0.18 $&ip9 $&rp9"
echo "iv -0.18 $&in9 $&rn9"
meas tran ip10 find ia at=5000
meas tran ipz10 find ia at=4500
meas tran in10 find ia at=25000
meas tran inz10 find ia at=24500
let rp10 = 0.02/(ip10 - ipz10)*1e3
let rn10 = 0.02/(inz10 - in10)*1e3
echo "iv 0.20 $&ip10 $&rp10"
echo "iv -0.20 $&in10 $&rn10"
meas tran ip11 find ia at=5500
meas tran ipz11 find ia at=5000
meas tran in11 find ia at=25500
meas tran inz11 find ia at=25000
let rp11 = 0.02/(ip11 - ipz11)*1e3
let rn11 = 0.02/(inz11 - in11)*1e3
echo "iv 0.22 $&ip11 $&rp11"
echo "iv -0.22 $&in11 $&rn11"
meas tran ip12 find ia at=6000
meas tran ipz12 find ia at=5500
meas tran in12 find ia at=26000
meas tran inz12 find ia at=25500
let rp12 = 0.02/(ip12 - ipz12)*1e3
let rn12 = 0.02/(inz12 - in12)*1e3
echo "iv 0.24 $&ip12 $&rp12"
echo "iv -0.24 $&in12 $&rn12"
meas tran ip13 find ia at=6500
meas tran ipz13 find ia at=6000
meas tran in13 find ia at=26500
meas tran inz13 find ia at=26000
let rp13 = 0.02/(ip13 - ipz13)*1e3
let rn13 = 0.02/(inz13 - in13)*1e3
echo "iv 0.26 $&ip13 $&rp13"
echo "iv -0.26 $&in13 $&rn13"
meas tran ip14 find ia at=7000
meas tran ipz14 find ia at=6500
meas tran in14 find ia at=27000
meas tran inz14 find ia at=26500
let rp14 = 0.02/(ip14 - ipz14)*1e3
let rn14 = 0.02/(inz14 - in14)*1e3
echo "iv 0.28 $&ip14 $&rp14"
echo "iv -0.28 $&in14 $&rn14"
meas tran ip15 find ia at=7500
meas tran ipz15 find ia at=7000
meas tran in15 find ia at=27500
meas tran inz15 find ia at=27000
let rp15 = 0.02/(ip15 - ipz15)*1e3
let rn15 = 0.02/(inz15 - in15)*1e3
echo "iv 0.30 $&ip15 $&rp15"
echo "iv -0.30 $&in15 $&rn15"
meas tran ip16 find ia at=8000
meas tran ipz16 find ia at=7500
meas tran in16 find ia at=28000
meas tran inz16 find ia at=27500
let rp16 = 0.02/(ip16 - ipz16)*1e3
let rn16 = 0.02/(inz16 - in16)*1e3
echo "iv 0.32 $&ip16 $&rp16"
echo "iv -0.32 $&in16 $&rn16"
meas tran ip17 find ia at=8500
meas tran ipz17 find ia at=8000
meas tran in17 find ia at=28500
meas tran inz17 find ia at=28000
let rp17 = 0.02/(ip17 - ipz17)*1e3
let rn17 = 0.02/(inz17 - in17)*1e3
echo "iv 0.34 $&ip17 $&rp17"
echo "iv -0.34 $&in17 $&rn17"
meas tran ip18 find ia at=9000
meas tran ipz18 find ia at=8500
meas tran in18 find ia at=29000
meas tran inz18 find ia at=28500
let rp18 = 0.02/(ip18 - ipz18)*1e3
let rn18 = 0.02/(inz18 - in18)*1e3
echo "iv 0.36 $&ip18 $&rp18"
echo "iv -0.36 $&in18 $&rn18"
meas tran ip19 find ia at=9500
meas tran ipz19 find ia at=9000
meas tran in19 find ia at=29500
meas tran inz19 find ia at=29000
let rp19 = 0.02/(ip19 - ipz19)*1e3
let rn19 = 0.02/(inz19 - in19)*1e3
echo "iv 0.38 $&ip19 $&rp19"
echo "iv -0.38 $&in19 $&rn19"
meas tran ip20 find ia at=10000
meas tran ipz20 find ia at=9500
meas tran in20 find ia at=30000
meas tran inz20 find ia at=29500
let rp20 = 0.02/(ip20 - ipz20)*1e3
let rn20 = 0.02/(inz20 - in20)*1e3
echo "iv 0.40 $&ip20 $&rp20"
echo "iv -0.40 $&in20 $&rn20"
let asym = (ip10 + in10)/ip10
echo "pseudores_iv: asymmetry (I(+0.2)+I(-0.2))/I(+0.2) = $&asym"

* Check that it makes noise, as kT/C on 0.25 pF
noise v(m) VN dec 10 1e-3 1e3 
echo "pseudores_iv: integrated noise on 0.25 pF (uV rms), kT/C is 129 uV at 300 K"
print onoise_total*1e6
.endc
