* Behavioural stand-in for the removal rule in the search tests. Q is low;
* 100 ps after the second clock edge it rises to VDD and stays there when
* the offset x lies below crossing, and otherwise makes a 400 ps pulse of
* glitch times VDD.
.subckt synthetic_still CLK D VGND VNB VPB VPWR Q
.param captured={x < crossing ? 1 : 0}
.param height={x < crossing ? 1 : glitch}
.param q_start={t2m + 100p}
.param q_end={t2m + 500p}
BQ Q VGND V = {vdd*height}*min(1, max(0, (time - {q_start})/50p))*max({captured}, min(1, max(0, ({q_end} - time)/50p)))
.ends
