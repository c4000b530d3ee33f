* pdly4: ep_pdly4_2h delay for each select code, and Y while the code changes
.param vdd=1.2
.option method=gear

* DEVICE UNDER TEST
xdut a s0 s1 y vdd vss ep_pdly4_2h
vdd vdd 0 {vdd}
vss vss 0 0
cload y 0 0.0234p

* LIGHT LOAD
* The full load hides how far Y moves while the code changes, so the same cell also drives 1 fF.
xlight a s0 s1 y_light vdd vss ep_pdly4_2h
clight y_light 0 0.001p

* STIMULUS
* Every edge is a straight ramp of 0.161 ns, so 20% to 80% takes 0.0966 ns.
* Codes 0 to 3 from 0, 13, 25 and 37 ns, each held at least 4 ns before A rises and 8 ns before it falls.
* Then with A low from 50 ns and with A high from 91 ns, the code steps every 3 ns through
* 3 0 1 0 2 0 3 1 2 1 3 2 3, which makes each of the twelve code changes once.
va a 0 pwl(0 0 5n 0 5.161n {vdd} 9n {vdd} 9.161n 0
+ 17n 0 17.161n {vdd} 21n {vdd} 21.161n 0
+ 29n 0 29.161n {vdd} 33n {vdd} 33.161n 0
+ 41n 0 41.161n {vdd} 45n {vdd} 45.161n 0
+ 86n 0 86.161n {vdd})
vs0 s0 0 pwl(0 0 13n 0 13.161n {vdd} 25n {vdd} 25.161n 0 37n 0 37.161n {vdd}
+ 50n {vdd} 50.161n 0 53n 0 53.161n {vdd} 56n {vdd} 56.161n 0 65n 0 65.161n {vdd}
+ 71n {vdd} 71.161n 0 74n 0 74.161n {vdd} 80n {vdd} 80.161n 0 83n 0 83.161n {vdd}
+ 91n {vdd} 91.161n 0 94n 0 94.161n {vdd} 97n {vdd} 97.161n 0 106n 0 106.161n {vdd}
+ 112n {vdd} 112.161n 0 115n 0 115.161n {vdd} 121n {vdd} 121.161n 0 124n 0 124.161n {vdd})
vs1 s1 0 pwl(0 0 25n 0 25.161n {vdd}
+ 50n {vdd} 50.161n 0 59n 0 59.161n {vdd} 62n {vdd} 62.161n 0 65n 0 65.161n {vdd}
+ 68n {vdd} 68.161n 0 71n 0 71.161n {vdd} 74n {vdd} 74.161n 0 77n 0 77.161n {vdd}
+ 91n {vdd} 91.161n 0 100n 0 100.161n {vdd} 103n {vdd} 103.161n 0 106n 0 106.161n {vdd}
+ 109n {vdd} 109.161n 0 112n 0 112.161n {vdd} 115n {vdd} 115.161n 0 118n 0 118.161n {vdd})

* With a largest step of 2 ps ngspice 45 stops at the 17 ns breakpoint, timestep too small.
.tran 1p 127n 0 5p

* SUPPLY
.meas tran supply find v(vdd) at=1n

* DELAY BY CODE
.meas tran delay_rise_0 trig v(a) val={vdd/2} td=5n rise=1 targ v(y) val={vdd/2} td=5n rise=1
.meas tran delay_fall_0 trig v(a) val={vdd/2} td=9n fall=1 targ v(y) val={vdd/2} td=9n fall=1
.meas tran delay_rise_1 trig v(a) val={vdd/2} td=17n rise=1 targ v(y) val={vdd/2} td=17n rise=1
.meas tran delay_fall_1 trig v(a) val={vdd/2} td=21n fall=1 targ v(y) val={vdd/2} td=21n fall=1
.meas tran delay_rise_2 trig v(a) val={vdd/2} td=29n rise=1 targ v(y) val={vdd/2} td=29n rise=1
.meas tran delay_fall_2 trig v(a) val={vdd/2} td=33n fall=1 targ v(y) val={vdd/2} td=33n fall=1
.meas tran delay_rise_3 trig v(a) val={vdd/2} td=41n rise=1 targ v(y) val={vdd/2} td=41n rise=1
.meas tran delay_fall_3 trig v(a) val={vdd/2} td=45n fall=1 targ v(y) val={vdd/2} td=45n fall=1

* CODE CHANGES WITH A LOW
.meas tran y_low_3_0 max v(y) from=50n to=52.9n
.meas tran y_low_0_1 max v(y) from=53n to=55.9n
.meas tran y_low_1_0 max v(y) from=56n to=58.9n
.meas tran y_low_0_2 max v(y) from=59n to=61.9n
.meas tran y_low_2_0 max v(y) from=62n to=64.9n
.meas tran y_low_0_3 max v(y) from=65n to=67.9n
.meas tran y_low_3_1 max v(y) from=68n to=70.9n
.meas tran y_low_1_2 max v(y) from=71n to=73.9n
.meas tran y_low_2_1 max v(y) from=74n to=76.9n
.meas tran y_low_1_3 max v(y) from=77n to=79.9n
.meas tran y_low_3_2 max v(y) from=80n to=82.9n
.meas tran y_low_2_3 max v(y) from=83n to=85.9n
.meas tran y_low_least min v(y) from=50n to=85.9n

* CODE CHANGES WITH A HIGH
.meas tran y_high_3_0 min v(y) from=91n to=93.9n
.meas tran y_high_0_1 min v(y) from=94n to=96.9n
.meas tran y_high_1_0 min v(y) from=97n to=99.9n
.meas tran y_high_0_2 min v(y) from=100n to=102.9n
.meas tran y_high_2_0 min v(y) from=103n to=105.9n
.meas tran y_high_0_3 min v(y) from=106n to=108.9n
.meas tran y_high_3_1 min v(y) from=109n to=111.9n
.meas tran y_high_1_2 min v(y) from=112n to=114.9n
.meas tran y_high_2_1 min v(y) from=115n to=117.9n
.meas tran y_high_1_3 min v(y) from=118n to=120.9n
.meas tran y_high_3_2 min v(y) from=121n to=123.9n
.meas tran y_high_2_3 min v(y) from=124n to=126.9n
.meas tran y_high_most max v(y) from=91n to=126.9n

* CODE CHANGES WITH A LOW AT 1 FF
.meas tran y_light_low_3_0 max v(y_light) from=50n to=52.9n
.meas tran y_light_low_0_1 max v(y_light) from=53n to=55.9n
.meas tran y_light_low_1_0 max v(y_light) from=56n to=58.9n
.meas tran y_light_low_0_2 max v(y_light) from=59n to=61.9n
.meas tran y_light_low_2_0 max v(y_light) from=62n to=64.9n
.meas tran y_light_low_0_3 max v(y_light) from=65n to=67.9n
.meas tran y_light_low_3_1 max v(y_light) from=68n to=70.9n
.meas tran y_light_low_1_2 max v(y_light) from=71n to=73.9n
.meas tran y_light_low_2_1 max v(y_light) from=74n to=76.9n
.meas tran y_light_low_1_3 max v(y_light) from=77n to=79.9n
.meas tran y_light_low_3_2 max v(y_light) from=80n to=82.9n
.meas tran y_light_low_2_3 max v(y_light) from=83n to=85.9n
.meas tran y_light_low_least min v(y_light) from=50n to=85.9n

* CODE CHANGES WITH A HIGH AT 1 FF
.meas tran y_light_high_3_0 min v(y_light) from=91n to=93.9n
.meas tran y_light_high_0_1 min v(y_light) from=94n to=96.9n
.meas tran y_light_high_1_0 min v(y_light) from=97n to=99.9n
.meas tran y_light_high_0_2 min v(y_light) from=100n to=102.9n
.meas tran y_light_high_2_0 min v(y_light) from=103n to=105.9n
.meas tran y_light_high_0_3 min v(y_light) from=106n to=108.9n
.meas tran y_light_high_3_1 min v(y_light) from=109n to=111.9n
.meas tran y_light_high_1_2 min v(y_light) from=112n to=114.9n
.meas tran y_light_high_2_1 min v(y_light) from=115n to=117.9n
.meas tran y_light_high_1_3 min v(y_light) from=118n to=120.9n
.meas tran y_light_high_3_2 min v(y_light) from=121n to=123.9n
.meas tran y_light_high_2_3 min v(y_light) from=124n to=126.9n
.meas tran y_light_high_most max v(y_light) from=91n to=126.9n

* PAST HALF SUPPLY WITH A LOW AT 1 FF
* Where Y stays on its own side, both measures of the window fail, out of interval, and the post script counts 0 ps.
* ngspice prints these times to six digits, so past 100 ns a width is good to 1 ps.
.meas tran y_light_low_past_3_0 when v(y_light)={vdd/2} rise=1 from=50n to=52.9n
.meas tran y_light_low_back_3_0 when v(y_light)={vdd/2} fall=1 from=50n to=52.9n
.meas tran y_light_low_past_0_1 when v(y_light)={vdd/2} rise=1 from=53n to=55.9n
.meas tran y_light_low_back_0_1 when v(y_light)={vdd/2} fall=1 from=53n to=55.9n
.meas tran y_light_low_past_1_0 when v(y_light)={vdd/2} rise=1 from=56n to=58.9n
.meas tran y_light_low_back_1_0 when v(y_light)={vdd/2} fall=1 from=56n to=58.9n
.meas tran y_light_low_past_0_2 when v(y_light)={vdd/2} rise=1 from=59n to=61.9n
.meas tran y_light_low_back_0_2 when v(y_light)={vdd/2} fall=1 from=59n to=61.9n
.meas tran y_light_low_past_2_0 when v(y_light)={vdd/2} rise=1 from=62n to=64.9n
.meas tran y_light_low_back_2_0 when v(y_light)={vdd/2} fall=1 from=62n to=64.9n
.meas tran y_light_low_past_0_3 when v(y_light)={vdd/2} rise=1 from=65n to=67.9n
.meas tran y_light_low_back_0_3 when v(y_light)={vdd/2} fall=1 from=65n to=67.9n
.meas tran y_light_low_past_3_1 when v(y_light)={vdd/2} rise=1 from=68n to=70.9n
.meas tran y_light_low_back_3_1 when v(y_light)={vdd/2} fall=1 from=68n to=70.9n
.meas tran y_light_low_past_1_2 when v(y_light)={vdd/2} rise=1 from=71n to=73.9n
.meas tran y_light_low_back_1_2 when v(y_light)={vdd/2} fall=1 from=71n to=73.9n
.meas tran y_light_low_past_2_1 when v(y_light)={vdd/2} rise=1 from=74n to=76.9n
.meas tran y_light_low_back_2_1 when v(y_light)={vdd/2} fall=1 from=74n to=76.9n
.meas tran y_light_low_past_1_3 when v(y_light)={vdd/2} rise=1 from=77n to=79.9n
.meas tran y_light_low_back_1_3 when v(y_light)={vdd/2} fall=1 from=77n to=79.9n
.meas tran y_light_low_past_3_2 when v(y_light)={vdd/2} rise=1 from=80n to=82.9n
.meas tran y_light_low_back_3_2 when v(y_light)={vdd/2} fall=1 from=80n to=82.9n
.meas tran y_light_low_past_2_3 when v(y_light)={vdd/2} rise=1 from=83n to=85.9n
.meas tran y_light_low_back_2_3 when v(y_light)={vdd/2} fall=1 from=83n to=85.9n

* PAST HALF SUPPLY WITH A HIGH AT 1 FF
.meas tran y_light_high_past_3_0 when v(y_light)={vdd/2} fall=1 from=91n to=93.9n
.meas tran y_light_high_back_3_0 when v(y_light)={vdd/2} rise=1 from=91n to=93.9n
.meas tran y_light_high_past_0_1 when v(y_light)={vdd/2} fall=1 from=94n to=96.9n
.meas tran y_light_high_back_0_1 when v(y_light)={vdd/2} rise=1 from=94n to=96.9n
.meas tran y_light_high_past_1_0 when v(y_light)={vdd/2} fall=1 from=97n to=99.9n
.meas tran y_light_high_back_1_0 when v(y_light)={vdd/2} rise=1 from=97n to=99.9n
.meas tran y_light_high_past_0_2 when v(y_light)={vdd/2} fall=1 from=100n to=102.9n
.meas tran y_light_high_back_0_2 when v(y_light)={vdd/2} rise=1 from=100n to=102.9n
.meas tran y_light_high_past_2_0 when v(y_light)={vdd/2} fall=1 from=103n to=105.9n
.meas tran y_light_high_back_2_0 when v(y_light)={vdd/2} rise=1 from=103n to=105.9n
.meas tran y_light_high_past_0_3 when v(y_light)={vdd/2} fall=1 from=106n to=108.9n
.meas tran y_light_high_back_0_3 when v(y_light)={vdd/2} rise=1 from=106n to=108.9n
.meas tran y_light_high_past_3_1 when v(y_light)={vdd/2} fall=1 from=109n to=111.9n
.meas tran y_light_high_back_3_1 when v(y_light)={vdd/2} rise=1 from=109n to=111.9n
.meas tran y_light_high_past_1_2 when v(y_light)={vdd/2} fall=1 from=112n to=114.9n
.meas tran y_light_high_back_1_2 when v(y_light)={vdd/2} rise=1 from=112n to=114.9n
.meas tran y_light_high_past_2_1 when v(y_light)={vdd/2} fall=1 from=115n to=117.9n
.meas tran y_light_high_back_2_1 when v(y_light)={vdd/2} rise=1 from=115n to=117.9n
.meas tran y_light_high_past_1_3 when v(y_light)={vdd/2} fall=1 from=118n to=120.9n
.meas tran y_light_high_back_1_3 when v(y_light)={vdd/2} rise=1 from=118n to=120.9n
.meas tran y_light_high_past_3_2 when v(y_light)={vdd/2} fall=1 from=121n to=123.9n
.meas tran y_light_high_back_3_2 when v(y_light)={vdd/2} rise=1 from=121n to=123.9n
.meas tran y_light_high_past_2_3 when v(y_light)={vdd/2} fall=1 from=124n to=126.9n
.meas tran y_light_high_back_2_3 when v(y_light)={vdd/2} rise=1 from=124n to=126.9n

.end
