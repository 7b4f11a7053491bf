invgr_1 fall delay at one table point, written apart from char's decks
* The schematic inverter at tt, driven by a straight ramp whose 20 to 80 % time is 0.0966 ns,
* so 0 to 100 % takes 0.161 ns, into 0.0234 pF.
.include 'INVERTER'
vdd vdd 0 1.2
vin a 0 pwl(0 0 0.5n 0 0.661n 1.2)
xinv a y vdd 0 invgr_1
cload y 0 0.0234p
.tran 1p 3n
.meas tran tphl trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.end
