* Hand check deck for the kit reference C-element kit_celem2 at typ_1p20V_25C, filled in and run by tests/test_hand_check_reference.py
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.lib $models/cornerDIO.lib dio_tt
.include $stdcells
.include $netlist
.temp 25
.option seed=1 method=gear

* B up at 1 ns, A up at 4 ns (Y rises), B down at 7 ns (Y holds), A down at 10 ns (Y falls)
* every edge full swing over 0.161 ns, so 20-80% takes 0.0966 ns
vdd vdd 0 1.2
vss vss 0 0
vb b 0 dc 0 pulse(0 1.2 1n 0.161n 0.161n 5.839n 20n)
va a 0 dc 0 pulse(0 1.2 4n 0.161n 0.161n 5.839n 20n)
xcell a b y vdd vss kit_celem2
cload y 0 0.0234p

.control
* with a largest step of 2 ps ngspice 45 stops at the 7 ns breakpoint, timestep too small
tran 1p 13.5n 0 1p
meas tran delay_rise trig v(a) val=0.6 td=3.9n rise=1 targ v(y) val=0.6 td=3.9n rise=1
meas tran delay_fall trig v(a) val=0.6 td=9.9n fall=1 targ v(y) val=0.6 td=9.9n fall=1
meas tran charge_rise integ i(vdd) from=3.9n to=6.9n
meas tran charge_fall integ i(vdd) from=9.9n to=12.9n
meas tran current_before_rise find i(vdd) at=3.9n
meas tran current_after_rise find i(vdd) at=6.9n
meas tran current_before_fall find i(vdd) at=9.9n
meas tran current_after_fall find i(vdd) at=12.9n
meas tran y_before_rise find v(y) at=3.9n
meas tran y_after_rise find v(y) at=6.9n
meas tran y_held find v(y) at=9.9n
meas tran y_after_fall find v(y) at=12.9n
.endc
.end
