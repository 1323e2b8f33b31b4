* %{cell} min_pulse_width %{table} of %{clock}, %{corner}
* Edge 1 stores qinit and D moves to the other level; the pulse under test
* (%{pulse} level, 50% to 50% width w) ends in or contains edge 2, which must
* move Q within %{pushout} times its delay at w = wref. The search starts at a
* full-swing pulse (w just over the ramp time); if that passes, it is the answer.
* Measure names end in 100*row + 1 (Q rising) or 2 (Q falling).

.include %{models}
.include %{netlist}
.option noinit
.temp %{temp}

.param vdd=%{vdd} share=%{ramp_share}
.param cslew=%{cslew0} w=1n qinit=0 rd={%{data_slew}/share}
.param rc={cslew/share}
.param t1s=0.2n t1f={t1s + rc + 2n} tdc={t1f + rc + 0.5n}
.param t2s={tdc + rd + 2n + 2*rc}
.param tstop={t2s + w + 2*rc + %{settle}}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VCLK %{clock_node} 0 PWL(%{clock_pwl})
VDATA %{data_node} 0 PWL(0 {qinit*vdd} {tdc} {qinit*vdd} {tdc+rd} {(1-qinit)*vdd})
X1 %{pins} %{cell}
CLOAD %{out_node} 0 %{load}

.control
set num_threads=1
compose cslews values %{cslews}
compose wrefs values %{wrefs}
compose his values %{his}
compose stepcounts values %{steps}
let band = 0.1*%{vdd}
let vmid_in = %{vdd}*%{clock_pct}/100
let i = 0
while i < length(cslews)
  let qstart = 0
  while qstart lt 2
    let k = 100*(i+1) + (qstart+1)
    let cs = cslews[i]
    let rc = cs/%{ramp_share}
    let lo = rc*1.001 + 0.1p
    let hi = his[i]
    let steps = stepcounts[i]
    alterparam cslew = $&cs
    alterparam qinit = $&qstart
    let rd = %{data_slew}/%{ramp_share}
    let t2s = 0.2n + rc + 2n + rc + 0.5n + rd + 2n + 2*rc
    let tstep = %{tstep}
    let vout_mid = %{vdd}*%{out_pct}/100
    let phase = 0
    let refdelay = 0
    while phase lt 4
      if phase eq 0
        let x = wrefs[i]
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
      alterparam w = $&x
      reset
      let tstop = t2s + x + 2*rc + %{settle}
      tran $&tstep $&tstop
      let tmeas = tstop - 20p
      meas tran qpre find v(%{out_node}) at=$&t2s
      meas tran qend find v(%{out_node}) at=$&tmeas
      let pass = 0
      let started = 0
      if abs(qpre - qstart*%{vdd}) lt band
        let started = 1
      end
      if abs(qend - (1 - qstart)*%{vdd}) lt band
        meas tran delay trig v(%{clock_node}) val=$&vmid_in rise=2 targ v(%{out_node}) val=$&vout_mid cross=LAST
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
          echo search failed: point $&k does not work at w = $&x
          let phase = 5
        else
          let phase = 1
        end
      else
        if phase eq 1
          if pass eq 1
            let phase = 2
          else
            echo search failed: point $&k does not work at the bracket top w = $&x
            let phase = 5
          end
        else
          if phase eq 2
            if pass eq 1
              let hi = lo
              let phase = 4
            else
              let phase = 3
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
      destroy all
    end
    let width = hi - lo
    echo hi_$&k = $&hi
    echo width_$&k = $&width
    echo reference_$&k = $&refdelay
    let qstart = qstart + 1
  end
  let i = i + 1
end
.endc
.end
