* Behavioural stand-in for a flip-flop in the search tests. Q rises at the
* second clock edge after d0 times one plus the growth, a function of the
* deck's offset x set by the .param lines of each case, and never rises
* below capture_limit.
.subckt synthetic_flop CLK D VGND VNB VPB VPWR Q
.param near={0.1*exp((crossing - x)/tau_near)}
.param far={0.1*exp((crossing - knee)/tau_near)*exp((knee - x)/tau_far)}
.param bump_shape={exp(-((x - bump_at)/3p)*((x - bump_at)/3p))}
.param growth={(x <= knee ? near : far) + bump*bump_shape}
.param captured={x >= capture_limit ? 1 : 0}
* The ramp start is a parameter of its own because {arrival - 100p}
* written in the B source line comes out 100 ps late in ngspice 45. The
* ramp is long against the time step, so its corners never fall in the
* step that holds the crossing.
.param ramp_start={t2m + d0*(1 + growth) - 100p}
BQ Q VGND V = {vdd*captured}*min(1, max(0, (time - {ramp_start})/200p))
.ends
