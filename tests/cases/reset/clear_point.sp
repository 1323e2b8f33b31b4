* dfrtp_4 RESET_B to Q at one slew and one load, a deck of its own
* D is high, edge 1 stores it, and RESET_B falls at 5 ns.

.include %{models}
.include %{netlist}
.option noinit
.temp %{temp}

.param vdd=%{vdd} ramp=%{ramp} load=%{load}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VCLK clk 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
VD d 0 {vdd}
VRESET reset_b 0 PWL(0 {vdd} 5n {vdd} {5n+ramp} 0)
X1 %{pins} sky130_fd_sc_hd__dfrtp_4
CLOAD q 0 {load}

.control
set num_threads=1
tran 1p 12n
meas tran clear_fall trig v(reset_b) val={%{vdd}/2} fall=1 targ v(q) val={%{vdd}/2} fall=1
meas tran q_before find v(q) at=4.9n
.endc
.end
