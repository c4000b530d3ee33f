* tracking_second: ep_holdbuf_1 and the carry gate at 27 C, set up apart from benches/tracking.sp
.temp 27
.option method=gear
vdd vdd 0 1.2
vss vss 0 0
* each cell has a source of its own: a pulse whose edges take 0.161 ns from rail to rail
vcarry in_carry 0 pulse(0 1.2 2n 0.161n 0.161n 7.839n 40n)
vhold in_hold 0 pulse(0 1.2 2n 0.161n 0.161n 7.839n 40n)
xcarry in_carry vdd vss y_carry vdd vss ep_maj3_1
ccarry y_carry 0 23.4f
xhold in_hold y_hold vdd vss ep_holdbuf_1
chold y_hold 0 23.4f
.control
tran 2p 20n
meas tran in_up when v(in_hold)=0.6 rise=1
meas tran in_down when v(in_hold)=0.6 fall=1
meas tran carry_up when v(y_carry)=0.6 rise=1
meas tran carry_down when v(y_carry)=0.6 fall=1
meas tran hold_up when v(y_hold)=0.6 rise=1
meas tran hold_down when v(y_hold)=0.6 fall=1
let carry_rise = carry_up - in_up
let carry_fall = carry_down - in_down
let holdbuf_rise = hold_up - in_up
let holdbuf_fall = hold_down - in_down
print carry_rise carry_fall holdbuf_rise holdbuf_fall
quit
.endc
.end
