* %{cell} %{timing_type} %{table} of %{pin} against %{clock}, %{corner}
* One bisection per point of the table, inside one ngspice process.
* Edge 1 of the clock stores qinit; edge 2 must move Q to the other level.
* Setup (sense -1) moves D to the new level x before edge 2; hold (sense +1)
* moves D to the new level early and back x after edge 2. A point passes when
* Q settles at the new level within 10% of the rail and its clock to Q delay
* is at most %{pushout} times the delay with x = xref. The largest time step
* grows with the ramps, as a 5 ns ramp needs no 10 ps steps.

.include %{models}
.include %{netlist}
.option noinit
.temp %{temp}

.param vdd=%{vdd} share=%{ramp_share} sense=%{sense}
.param cslew=%{cslew0} dslew=%{dslew0} x=0 span=%{span0}
.param v0=%{v0} v1=%{v1} v2=%{v2}
.param rc={cslew/share} rd={dslew/share}
.param t1s=0.2n t1f={t1s + rc + 1n} ta={t1f + rc + 1n}
.param t2s={ta + 2*rd + 2*span + 1n} t2m={t2s + rc*%{clock_frac}}
.param tb={t2m + sense*x - rd*%{data_frac}}
.param tstop={t2s + rc + span + rd + %{settle}}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VCLK %{clock_node} 0 PWL(0 0 {t1s} 0 {t1s+rc} {vdd} {t1f} {vdd} {t1f+rc} 0 {t2s} 0 {t2s+rc} {vdd})
VDATA %{pin_node} 0 PWL(0 {v0} {ta} {v0} {ta+rd} {v1} {tb} {v1} {tb+rd} {v2})
%{side_sources}
X1 %{pins} %{cell}
CLOAD %{out_node} 0 %{load}

.control
set num_threads=1
compose cslews values %{cslews}
compose dslews values %{dslews}
compose los values %{los}
compose his values %{his}
compose spans values %{spans}
compose stepcounts values %{steps}
let qinit = %{qinit}
let vmid_in = %{vdd}*%{clock_pct}/100
let vmid_out = %{vdd}*%{out_pct}/100
let band = 0.1*%{vdd}
let i = 0
while i < length(cslews)
  let j = 0
  while j < length(dslews)
    let k = 100*(i+1) + (j+1)
    let p = i*length(dslews) + j
    let cs = cslews[i]
    let ds = dslews[j]
    let sp = spans[p]
    let lo = los[p]
    let hi = his[p]
    let steps = stepcounts[p]
    alterparam cslew = $&cs
    alterparam dslew = $&ds
    alterparam span = $&sp
    let rc = cs/%{ramp_share}
    let rd = ds/%{ramp_share}
    let settle = %{settle}
    let t2s = 0.2n + 2*rc + 2n + 2*rd + 2*sp + 1n
    let tstop = t2s + rc + sp + rd + settle
    let tstep = %{tstep} + (rc + rd)/400
    let phase = 0
    let widened = 0
    let refdelay = 0
    while phase lt 4
      if phase eq 0
        let x = %{xref}
      end
      if phase eq 1
        let x = hi
      end
      if phase eq 2
        let x = lo
      end
      if phase eq 3
        let x = (lo + hi)/2
      end
      alterparam x = $&x
      reset
      tran $&tstep $&tstop
      let tmeas = tstop - 20p
      meas tran qpre find v(%{out_node}) at=$&t2s
      meas tran qend find v(%{out_node}) at=$&tmeas
      let pass = 0
      let started = 0
      if abs(qpre - qinit*%{vdd}) lt band
        let started = 1
      end
      if abs(qend - (1 - qinit)*%{vdd}) lt band
        meas tran delay trig v(%{clock_node}) val=$&vmid_in rise=2 targ v(%{out_node}) val=$&vmid_out cross=LAST
        if phase eq 0
          let refdelay = delay
        end
        if delay le %{pushout}*refdelay
          let pass = started
        end
      end
      echo point_$&k = $&x pass= $&pass
      if phase eq 0
        if pass eq 0
          echo search failed: point $&k does not capture at x = $&x
          let phase = 5
        else
          let phase = 1
        end
      else
        if phase eq 1
          if pass eq 1
            let phase = 2
          else
            let widened = widened + 1
            let width = hi - lo
            let lo = hi
            let hi = hi + 2*width
            let steps = steps + 1
          end
        else
          if phase eq 2
            if pass eq 0
              let phase = 3
            else
              let widened = widened + 1
              let width = hi - lo
              let hi = lo
              let lo = lo - 2*width
              let steps = steps + 1
            end
          else
            if pass eq 1
              let hi = x
            else
              let lo = x
            end
            let steps = steps - 1
            if steps le 0
              let phase = 4
            end
          end
        end
      end
      if widened gt %{widen_limit}
        echo search failed: bracket of point $&k does not hold after $&widened widenings
        let phase = 5
      end
      destroy all
    end
    let width = hi - lo
    echo lo_$&k = $&lo
    echo hi_$&k = $&hi
    echo width_$&k = $&width
    echo reference_$&k = $&refdelay
    let j = j + 1
  end
  let i = i + 1
end
.endc
.end
