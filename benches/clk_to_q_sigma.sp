* dfxtp_1 CLK to Q at the sigma reference point (CLK slew 0.0531 ns, load 3.5 fF)
* Samples run at the typical corner only (hot, 1.8 V), so the 50% level is 0.9 V.

.param ramp={0.0531n/0.6}
VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VCLK clk 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 2.5n {vdd} {2.5n+ramp} 0 4n 0 {4n+ramp} {vdd} 5.5n {vdd} {5.5n+ramp} 0 7n 0 {7n+ramp} {vdd})
VD d 0 PWL(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0)
X1 clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
CLOAD q 0 3.5f

.control
set num_threads=1
tran 2p 9n
meas tran rise_s trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1
meas tran fall_s trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 fall=LAST
let cell_rise = rise_s*1e9
let cell_fall = fall_s*1e9
echo cell_rise = $&cell_rise
echo cell_fall = $&cell_fall
.endc
.end
