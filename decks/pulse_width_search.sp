* %{cell} min_pulse_width %{table} of %{clock}, %{corner}

.include %{models}
.include %{netlist}
.option noinit
.temp %{temp}

.param vdd=%{vdd} w=1n qinit=0
.param rc=%{clock_ramp} rd=%{data_ramp}
.param t1s=0.2n t1f=%{first_fall} tdc=%{data_change} t2s=%{edge}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VCLK %{clock_node} 0 PWL(%{clock_pwl})
VDATA %{data_node} 0 PWL(0 {qinit*vdd} {tdc} {qinit*vdd} {tdc+rd} {(1-qinit)*vdd})
%{side_sources}
X1 %{pins} %{cell}
CLOAD %{out_node} 0 %{load}

.control
set num_threads=1

* SCHEDULE AND LATTICE, ONE ENTRY A CLOCK SLEW
compose clock_ramps values %{clock_ramps}
compose first_falls values %{first_falls}
compose data_changes values %{data_changes}
compose edges values %{edges}
compose stops values %{stops}
compose shortest values %{shortest}
compose longest values %{longest}
compose halving_limits values %{halving_limits}
compose starts values %{starts}

let band = 0.1*%{vdd}
let vclock = %{vdd}*%{clock_pct}/100
let i = 0
while i < length(edges)
  let value = clock_ramps[i]
  alterparam rc = $&value
  let value = first_falls[i]
  alterparam t1f = $&value
  let value = data_changes[i]
  alterparam tdc = $&value
  let edge = edges[i]
  alterparam t2s = $&edge
  let tstop = stops[i]
  let tmeas = tstop - 20p
  let qstart = 0
  while qstart lt 2
    let k = 100*(i + 1) + qstart + 1
    alterparam qinit = $&qstart
    let vout = %{vdd}*%{out_rise_pct}/100
    if qstart eq 1
      let vout = %{vdd}*%{out_fall_pct}/100
    end

    * widths in whole ps; phases: 0 reference, 1 shortest full-swing
    * pulse, 2 committed width, 3 one below it, 6 halve, 8 done, 9 failed
    let lo = shortest[i]
    let hi = longest[i]
    let halvings = 0
    let transients = 0
    let refdelay = 0
    let phase = 0
    while phase lt 8
      let run = 1
      if phase eq 0
        let wps = hi
      end
      if phase eq 1
        let wps = lo
      end
      if phase eq 2
        let wps = starts[i]
      end
      if phase eq 3
        let wps = starts[i] - 1
        if wps lt shortest[i]
          let lo = wps
          let run = 0
          let phase = 8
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
            let wps = floor((lo + hi)/2)
            let run = 1
          end
        end
      end

      if run eq 1
        let w = wps*1e-12
        alterparam w = $&w
        reset
        tran %{time_step} $&tstop
        let transients = transients + 1
        meas tran qpre find v(%{out_node}) at=$&edge
        meas tran qend find v(%{out_node}) at=$&tmeas
        let pass = 0
        if abs(qpre - qstart*%{vdd}) lt band
          if abs(qend - (1 - qstart)*%{vdd}) lt band
            meas tran delay trig v(%{clock_node}) val=$&vclock rise=2 targ v(%{out_node}) val=$&vout cross=LAST
            if phase eq 0
              let refdelay = delay
            end
            if delay le %{pushout}*refdelay
              let pass = 1
            end
          end
        end
        echo point_$&k = $&wps pass= $&pass

        let was = phase
        if was eq 0
          if pass eq 1
            let phase = 1
            if starts[i] gt 0
              let phase = 2
            end
          else
            echo search failed: point $&k does not work at the longest pulse $&wps ps
            let phase = 9
          end
        end
        if was eq 1
          if pass eq 1
            let hi = wps
            let lo = wps - 1
            let phase = 8
          else
            let phase = 6
          end
        end
        if was eq 2
          if pass eq 1
            let hi = wps
            let phase = 3
          else
            let lo = wps
            let phase = 8
          end
        end
        if was eq 3
          if pass eq 1
            let hi = wps
          else
            let lo = wps
          end
          let phase = 8
        end
        if was eq 6
          if pass eq 1
            let hi = wps
          else
            let lo = wps
          end
          let halvings = halvings + 1
        end
        destroy all
      end
    end
    echo lo_$&k = $&lo
    echo hi_$&k = $&hi
    echo reference_$&k = $&refdelay
    echo transients_$&k = $&transients
    let qstart = qstart + 1
  end
  let i = i + 1
end
.endc
.end
