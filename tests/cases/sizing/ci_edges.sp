* A second simulation of the sizing bench's delays from CI, written apart
* from benches/sizing/fa_sizing.tcl: rh_fa_1 at ss with A high and B low,
* so that CO follows CI and S is its complement, each output loaded by four
* kit inverters. The times are taken at the supply's half on the named edge
* of each signal (rise= and fall=), not with the bench's cross= and td=.
* The test writes models.sp, inverter.sp and adder.sp beside this deck.
.include models.sp
.include inverter.sp
.include adder.sp
.option method=trap reltol=1e-5
vvdd vdd 0 1.08
vvss vss 0 0
va a 0 1.08
vb b 0 0
vci ci 0 pwl(0 0 1n 0 1.1n 1.08 6n 1.08 6.1n 0)
xdut a b ci s co vdd vss rh_fa_1
xls0 ls0 s vdd vss sg13g2_inv_1
xls1 ls1 s vdd vss sg13g2_inv_1
xls2 ls2 s vdd vss sg13g2_inv_1
xls3 ls3 s vdd vss sg13g2_inv_1
xlc0 lc0 co vdd vss sg13g2_inv_1
xlc1 lc1 co vdd vss sg13g2_inv_1
xlc2 lc2 co vdd vss sg13g2_inv_1
xlc3 lc3 co vdd vss sg13g2_inv_1
.control
tran 1p 11n
meas tran ci_up when v(ci)=0.54 rise=1
meas tran ci_down when v(ci)=0.54 fall=1
meas tran co_up when v(co)=0.54 rise=1
meas tran co_down when v(co)=0.54 fall=1
meas tran s_up when v(s)=0.54 rise=1
meas tran s_down when v(s)=0.54 fall=1
let co_rise_ps = (co_up - ci_up) * 1e12
let co_fall_ps = (co_down - ci_down) * 1e12
let s_fall_ps = (s_down - ci_up) * 1e12
let s_rise_ps = (s_up - ci_down) * 1e12
print co_rise_ps co_fall_ps s_rise_ps s_fall_ps
.endc
.end
