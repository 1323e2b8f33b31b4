* %{cell} delay points and constraint searches, %{corner}

.include %{models}
.include %{netlist}
.option noinit %{options}
.temp %{temp}

.param vdd=%{vdd}
.param rc=0.1n rd=0.1n load=1f
.param t1s=1n t1f=2n t2s=3n t2f=4n t3s=5n ta=1.5n
.param v0=0 v1=0 v2=0 sense=1 x=0 clock_frac=0.5 data_frac=0.5
.param t2m={t2s + rc*clock_frac}
.param tb={t2m + sense*x - rd*data_frac}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
%{clock_source}
%{data_source}
%{side_sources}
X1 %{pins} %{cell}
CLOAD %{out_node} 0 {load}

.control
set num_threads=1

* SCHEDULE, ONE ENTRY A DELAY POINT (KIND 0) OR SEARCH (KIND 1)
compose labels values %{labels}
compose kinds values %{kinds}
compose clock_ramps values %{clock_ramps}
compose data_ramps values %{data_ramps}
compose loads values %{loads}
compose first_rises values %{first_rises}
compose first_falls values %{first_falls}
compose second_rises values %{second_rises}
compose second_falls values %{second_falls}
compose third_rises values %{third_rises}
compose data_starts values %{data_starts}
compose first_levels values %{first_levels}
compose middle_levels values %{middle_levels}
compose last_levels values %{last_levels}
compose senses values %{senses}
compose clock_fracs values %{clock_fracs}
compose data_fracs values %{data_fracs}
compose offsets values %{offsets}
compose stops values %{stops}
compose time_steps values %{time_steps}

* SEARCHES, MODE 0 WHOLE RANGE, 1 BRACKET FROM START, 2 PROBES FROM START,
* 3 START AND ONE STEP BELOW ONLY
compose initial_q values %{initial_q}
compose out_levels values %{out_levels}
compose reaches values %{reaches}
compose starts values %{starts}
compose modes values %{modes}
compose probe_steps values %{probe_steps}
compose halving_limits values %{halving_limits}
%{rule_vectors}

let vclock = %{vdd}*%{clock_pct}/100
%{clear_levels}
let vrise_out = %{vdd}*%{output_rise_pct}/100
let vfall_out = %{vdd}*%{output_fall_pct}/100
let vlow_rise = %{vdd}*%{slew_lower_rise_pct}/100
let vhigh_rise = %{vdd}*%{slew_upper_rise_pct}/100
let vlow_fall = %{vdd}*%{slew_lower_fall_pct}/100
let vhigh_fall = %{vdd}*%{slew_upper_fall_pct}/100
let band = 0.1*%{vdd}
let limit = %{pushout} - 1
let noise = %{growth_floor}

* State is created here, in the const plot, because a vector first made
* after a tran lives in that tran's plot and goes with destroy all.
let k = 0
let value = 0
let edge = 0
let tstop = 0
let tmeas = 0
let tstep = 0
let reach = 0
let start = 0
let mode = 0
let probe = 0
let qinit = 0
let vout = 0
let lo = 0
let hi = 0
let lo_growth = 0
let hi_growth = 0
let next_hi = 0
let next_growth = 0
let lo_tried = 0
let distance = 0
let widened = 0
let halvings = 0
let guesses = 0
let transients = 0
let refdelay = 0
let phase = 0
let was = 0
let run = 0
let xps = 0
let x = 0
let pass = 0
let growth = 0
let guess = 0
let target = 0
%{rule_state}

let i = 0
while i < %{count}
  let k = labels[i]
  let value = clock_ramps[i]
  alterparam rc = $&value
  let value = data_ramps[i]
  alterparam rd = $&value
  let value = loads[i]
  alterparam load = $&value
  let value = first_rises[i]
  alterparam t1s = $&value
  let value = first_falls[i]
  alterparam t1f = $&value
  let edge = second_rises[i]
  alterparam t2s = $&edge
  let value = second_falls[i]
  alterparam t2f = $&value
  let value = third_rises[i]
  alterparam t3s = $&value
  let value = data_starts[i]
  alterparam ta = $&value
  let value = first_levels[i]
  alterparam v0 = $&value
  let value = middle_levels[i]
  alterparam v1 = $&value
  let value = last_levels[i]
  alterparam v2 = $&value
%{entry_settings}
  let value = senses[i]
  alterparam sense = $&value
  let value = clock_fracs[i]
  alterparam clock_frac = $&value
  let value = data_fracs[i]
  alterparam data_frac = $&value
  let tstop = stops[i]
  let tmeas = tstop - 20p
  let tstep = time_steps[i]

  * DELAY POINT
  * Q may start high and fall on edge 1, so the last edge is measured
  if kinds[i] eq 0
    let value = offsets[i]
    alterparam x = $&value
    reset
    tran $&tstep $&tstop
    meas tran cell_rise_$&k trig v(%{clock_node}) val=$&vclock rise=2 targ v(%{out_node}) val=$&vrise_out rise=last
    meas tran cell_fall_$&k trig v(%{clock_node}) val=$&vclock rise=3 targ v(%{out_node}) val=$&vfall_out fall=last
    meas tran rise_transition_$&k trig v(%{out_node}) val=$&vlow_rise rise=last targ v(%{out_node}) val=$&vhigh_rise rise=last
    meas tran fall_transition_$&k trig v(%{out_node}) val=$&vhigh_fall fall=last targ v(%{out_node}) val=$&vlow_fall fall=last
    destroy all
  end
%{clear_points}

  * CONSTRAINT SEARCH
  * offsets in whole ps; phases: 0 reference, 1 start, 2 below start,
  * 3 range end, 4 widen down, 5 widen up, 6 halve,
  * 10 and 11 probes, 12 guess, 13 leave the guesses, 20 done, 21 failed
  if kinds[i] eq 1
    let reach = reaches[i]
    let start = starts[i]
    let mode = modes[i]
    let probe = probe_steps[i]
    let qinit = initial_q[i]
    let vout = out_levels[i]
    let lo = -reach
    let hi = reach
    let lo_growth = 0
    let hi_growth = 0
    let next_hi = reach
    let next_growth = 0
    let lo_tried = 0
    let distance = 16
    let widened = 0
    let halvings = 0
    let guesses = 0
    let transients = 0
    let refdelay = 0
    let phase = 0
    while phase lt 20
      let run = 1
      if phase eq 0
        let xps = reach
      end
      if phase eq 1
        let xps = start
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
          let phase = 20
        else
          if halvings ge halving_limits[i]
            echo search failed: point $&k is still open after $&halvings halvings
            let phase = 21
          else
            let xps = floor((lo + hi)/2)
            let run = 1
          end
        end
      end
      if phase eq 10
        let xps = start + probe
        if xps ge reach
          let xps = reach - 1
        end
      end
      if phase eq 11
        let xps = start + 2*probe
        if xps ge reach
          let xps = reach - 1
        end
        if (xps eq hi) | (xps le lo)
          let run = 0
          let phase = 12
        end
      end

      * GUESS
      * Growth under the noise floor gives no guess of its own, so the
      * search steps down one probe step, or halves a known bracket.
      if phase eq 12
        let run = 0
        if (hi - lo le 1) & (lo_tried eq 1)
          let phase = 20
        else
          let guess = 0
          if (hi_growth ge noise) & (next_growth ge noise) & (next_growth lt hi_growth)
            let target = hi - (ln(limit) - ln(hi_growth))*(next_hi - hi)/(ln(hi_growth) - ln(next_growth))
            if target lt hi - 2*probe
              let target = hi - 2*probe
            end
            let guess = 1
            if (lo_tried eq 1) & (target le lo)
              let guess = 0
            end
          end
          if (guess eq 0) & (lo_growth gt limit) & (hi_growth ge noise)
            let target = lo + (ln(lo_growth) - ln(limit))*(hi - lo)/(ln(lo_growth) - ln(hi_growth))
            let guess = 1
          end
          if guess eq 0
            let target = hi - probe
            if lo_tried eq 1
              let target = floor((lo + hi)/2)
            end
          end
          if guesses ge %{guess_limit}
            let phase = 13
          else
            let xps = ceil(target - 1e-6)
            if xps ge hi
              let xps = hi - 1
            end
            if xps le lo
              let xps = lo + 1
            end
            let guesses = guesses + 1
            let run = 1
          end
        end
      end
      if phase eq 13
        let run = 0
        if lo_tried eq 1
          let phase = 6
        else
          let phase = 4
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
        let growth = 0
%{still_rule}
        if abs(qpre - qinit*%{vdd}) lt band
          if abs(qend - (1 - qinit)*%{vdd}) lt band
            meas tran delay trig v(%{clock_node}) val=$&vclock rise=%{edge_rise} targ v(%{out_node}) val=$&vout cross=LAST
            if phase eq 0
              let refdelay = delay
            end
            let growth = delay/refdelay - 1
            if delay le %{pushout}*refdelay
              let pass = 1
            end
          end
        end
        destroy all
        echo point_$&k = $&xps pass= $&pass

        let was = phase
        if was eq 0
          if pass eq 1
            let phase = 3
            if mode eq 1
              let phase = 1
            end
            if mode eq 2
              let phase = 10
            end
          else
            echo search failed: point $&k does not capture at the reference offset $&xps ps
            let phase = 21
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
%{confirm_stop}
        if was eq 3
          if pass eq 1
            echo search failed: point $&k passes at the range end $&xps ps
            let phase = 21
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
              let phase = 21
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

        * two lowest passing offsets
        if was ge 10
          if pass eq 1
            if xps le lo
              echo search failed: point $&k passes at $&xps ps above its failing offset $&lo ps
              let phase = 21
            end
            if xps lt hi
              let next_hi = hi
              let next_growth = hi_growth
              let hi = xps
              let hi_growth = growth
            else
              if xps lt next_hi
                let next_hi = xps
                let next_growth = growth
              end
            end
          else
            if xps ge hi
              echo search failed: point $&k fails at $&xps ps above its passing offset $&hi ps
              let phase = 21
            end
            if xps gt lo
              let lo = xps
              let lo_growth = growth
              let lo_tried = 1
            end
          end
          if phase eq 11
            let phase = 12
          end
          if phase eq 10
            let phase = 11
          end
        end
        if widened gt %{widen_limit}
          echo search failed: point $&k is not bracketed after $&widened widenings
          let phase = 21
        end
      end
    end
    echo lo_$&k = $&lo
    echo hi_$&k = $&hi
    echo reference_$&k = $&refdelay
    echo transients_$&k = $&transients
  end
  let i = i + 1
end
.endc
.end
