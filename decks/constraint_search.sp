* %{cell} %{timing_type} %{table} of %{pin} against %{clock}, %{corner}

.include %{models}
.include %{netlist}
.option noinit %{options}
.temp %{temp}

.param vdd=%{vdd} sense=%{sense} x=0
.param v0=%{v0} v1=%{v1} v2=%{v2}
.param rc=%{clock_ramp} rd=%{data_ramp}
.param t1s=0.2n t1f=%{first_fall} ta=%{data_start} t2s=%{edge}
.param t2m={t2s + rc*%{clock_frac}}
.param tb={t2m + sense*x - rd*%{data_frac}}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VCLK %{clock_node} 0 PWL(0 0 {t1s} 0 {t1s+rc} {vdd} {t1f} {vdd} {t1f+rc} 0 {t2s} 0 {t2s+rc} {vdd})
VDATA %{pin_node} 0 PWL(0 {v0} {ta} {v0} {ta+rd} {v1} {tb} {v1} {tb+rd} {v2})
%{side_sources}
X1 %{pins} %{cell}
CLOAD %{out_node} 0 %{load}

.control
set num_threads=1

* SCHEDULE AND LATTICE, ONE ENTRY A GRID POINT
compose labels values %{labels}
compose clock_ramps values %{clock_ramps}
compose data_ramps values %{data_ramps}
compose first_falls values %{first_falls}
compose data_starts values %{data_starts}
compose edges values %{edges}
compose stops values %{stops}
compose time_steps values %{time_steps}
compose reaches values %{reaches}
compose starts values %{starts}
compose from_start values %{from_start}
compose halving_limits values %{halving_limits}

let qinit = %{qinit}
let band = 0.1*%{vdd}
let vclock = %{vdd}*%{clock_pct}/100
let vout = %{vdd}*%{out_pct}/100
let i = 0
while i < %{count}
  let k = labels[i]
  let value = clock_ramps[i]
  alterparam rc = $&value
  let value = data_ramps[i]
  alterparam rd = $&value
  let value = first_falls[i]
  alterparam t1f = $&value
  let value = data_starts[i]
  alterparam ta = $&value
  let edge = edges[i]
  alterparam t2s = $&edge
  let tstop = stops[i]
  let tmeas = tstop - 20p
  let tstep = time_steps[i]

  * offsets in whole ps; phases: 0 reference, 1 start, 2 below start,
  * 3 range end, 4 widen down, 5 widen up, 6 halve, 8 done, 9 failed
  let reach = reaches[i]
  let lo = -reach
  let hi = reach
  let distance = 16
  let widened = 0
  let halvings = 0
  let transients = 0
  let refdelay = 0
  let phase = 0
  while phase lt 8
    let run = 1
    if phase eq 0
      let xps = reach
    end
    if phase eq 1
      let xps = starts[i]
    end
    if phase eq 2
      let xps = hi - 1
    end
    if phase eq 3
      let xps = -reach
    end
    if phase eq 4
      let xps = hi - distance
      if xps lt -reach
        let xps = -reach
      end
    end
    if phase eq 5
      let xps = lo + distance
      if xps ge reach
        let hi = reach
        let phase = 6
        let run = 0
      end
    end
    if phase eq 6
      let run = 0
      if hi - lo le 1
        let phase = 8
      else
        if halvings ge halving_limits[i]
          echo search failed: point $&k is still open after $&halvings halvings
          let phase = 9
        else
          let xps = floor((lo + hi)/2)
          let run = 1
        end
      end
    end

    if run eq 1
      let x = xps*1e-12
      alterparam x = $&x
      reset
      tran $&tstep $&tstop
      let transients = transients + 1
      meas tran qpre find v(%{out_node}) at=$&edge
      meas tran qend find v(%{out_node}) at=$&tmeas
      let pass = 0
      if abs(qpre - qinit*%{vdd}) lt band
        if abs(qend - (1 - qinit)*%{vdd}) lt band
          meas tran delay trig v(%{clock_node}) val=$&vclock rise=2 targ v(%{out_node}) val=$&vout cross=LAST
          if phase eq 0
            let refdelay = delay
          end
          if delay le %{pushout}*refdelay
            let pass = 1
          end
        end
      end
      echo point_$&k = $&xps pass= $&pass

      let was = phase
      if was eq 0
        if pass eq 1
          let phase = 3 - 2*from_start[i]
        else
          echo search failed: point $&k does not capture at the reference offset $&xps ps
          let phase = 9
        end
      end
      if was eq 1
        if pass eq 1
          let hi = xps
          let phase = 2
        else
          let lo = xps
          let phase = 5
        end
      end
      if was eq 2
        if pass eq 1
          let hi = xps
          let phase = 4
        else
          let lo = xps
          let phase = 6
        end
      end
      if was eq 3
        if pass eq 1
          echo search failed: point $&k passes at the range end $&xps ps
          let phase = 9
        else
          let lo = xps
          let phase = 6
        end
      end
      if was eq 4
        if pass eq 1
          let hi = xps
          let widened = widened + 1
          let distance = 8*distance
          if xps le -reach
            echo search failed: point $&k passes at the range end $&xps ps
            let phase = 9
          end
        else
          let lo = xps
          let phase = 6
        end
      end
      if was eq 5
        if pass eq 1
          let hi = xps
          let phase = 6
        else
          let lo = xps
          let widened = widened + 1
          let distance = 8*distance
        end
      end
      if was eq 6
        if pass eq 1
          let hi = xps
        else
          let lo = xps
        end
        let halvings = halvings + 1
      end
      if widened gt %{widen_limit}
        echo search failed: point $&k is not bracketed after $&widened widenings
        let phase = 9
      end
      destroy all
    end
  end
  echo lo_$&k = $&lo
  echo hi_$&k = $&hi
  echo reference_$&k = $&refdelay
  echo transients_$&k = $&transients
  let i = i + 1
end
.endc
.end
