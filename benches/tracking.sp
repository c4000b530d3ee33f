* tracking: delay cells over the adder's carry gate at -40, 27 and 125 C within one run
.param vdd=1.2
.option method=gear

* CARRY GATE
* ep_maj3_1 with B high and C low, so that A, the carry in, decides: Y = A, as in the adder.
xcarry a vdd vss y_carry vdd vss ep_maj3_1
ccarry y_carry 0 0.0234p

* DELAY CELLS, OURS AND THE KIT'S
xholdbuf a y_holdbuf vdd vss ep_holdbuf_1
choldbuf y_holdbuf 0 0.0234p
xdly4 a y_dly4 vdd vss ep_dly4_1
cdly4 y_dly4 0 0.0234p
xbuf y_buf a vdd vss sg13g2_buf_1
cbuf y_buf 0 0.0234p
xsd1 y_sd1 a vdd vss sg13g2_dlygate4sd1_1
csd1 y_sd1 0 0.0234p
xsd3 y_sd3 a vdd vss sg13g2_dlygate4sd3_1
csd3 y_sd3 0 0.0234p

vdd vdd 0 {vdd}
vss vss 0 0

* STIMULUS
* At the kit's grid point: each edge a straight ramp of 0.161 ns, so 20% to 80% takes 0.0966 ns,
* and 23.4 fF on every output. A rises at 1 ns and falls at 9 ns; every cell has settled 8 ns
* after an edge.
va a 0 pwl(0 0 1n 0 1.161n {vdd} 9n {vdd} 9.161n 0)

* Each temperature is a transient of its own in this run; the figures are echoed as name = value
* and benches/tracking_ratios.py turns them into ratios, spreads and gains.
.control
set cells = ( carry holdbuf dly4 buf sd1 sd3 )
foreach celsius -40 27 125
  echo "temperature = $celsius"
  option temp = $celsius
  tran 1p 17n 0 5p
  foreach cell $cells
    meas tran rise_$cell trig v(a) val=0.6 td=0.5n rise=1 targ v(y_$cell) val=0.6 td=0.5n rise=1
    meas tran fall_$cell trig v(a) val=0.6 td=8.5n fall=1 targ v(y_$cell) val=0.6 td=8.5n fall=1
  end
  destroy all
end
quit
.endc
.end
