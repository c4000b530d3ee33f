* Hand check deck for ep_dly4_1 at typ_1p20V_25C, filled in and run by tests/test_hand_check.py
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.lib $models/cornerDIO.lib dio_tt
.include $netlist
.temp 25

* full swing over 0.161 ns, so 20-80% takes 0.0966 ns
vdd vdd 0 1.2
vss vss 0 0
va a 0 dc 0 pulse(0 1.2 1n 0.161n 0.161n 2.839n 20n)
xcell a y vdd vss ep_dly4_1
cload y 0 0.0234p

.control
tran 1p 7n
meas tran delay_rise trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran delay_fall trig v(a) val=0.6 fall=1 targ v(y) val=0.6 fall=1
meas tran charge_rise integ i(vdd) from=0.9n to=3.9n
meas tran charge_fall integ i(vdd) from=3.9n to=6.9n
meas tran y_high find v(y) at=3.8n
meas tran y_low find v(y) at=6.8n

alter va dc=0
op
let leak_low = -i(vdd)
print leak_low
alter va dc=1.2
op
let leak_high = -i(vdd)
print leak_high
.endc
.end
