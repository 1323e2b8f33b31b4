* dfrtp_4 RESET_B to Q at one slew and one load, a deck of its own
* D is high, edge 1 stores it, and RESET_B falls at 9 ns with CLK low.

.include %{models}
.include %{netlist}
.option noinit
.temp %{temp}

.param vdd=%{vdd} ramp=%{ramp} load=%{load}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VCLK clk 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
VD d 0 {vdd}
VRESET reset_b 0 PWL(0 {vdd} 9n {vdd} {9n+ramp} 0)
X1 %{pins} sky130_fd_sc_hd__dfrtp_4
CLOAD q 0 {load}

.control
set num_threads=1
tran 1p 20n
meas tran clear_fall trig v(reset_b) val={%{vdd}/2} fall=1 targ v(q) val={%{vdd}/2} fall=1
meas tran clear_transition trig v(q) val={%{vdd}*%{slew_upper}/100} fall=1 targ v(q) val={%{vdd}*%{slew_lower}/100} fall=1
meas tran q_before find v(q) at=8.9n
.endc
.end
