* %{cell} constraint bisection at one point, %{corner}

.include %{models}
.include %{netlist}
.option noinit %{options}
.temp %{temp}

* PARAMETERS
* The search sets the levels, direction and offset before each transient.
.param vdd=%{vdd}
.param rc=%{clock_ramp} rd=%{data_ramp} cload=%{load}
.param t_store=%{store_edge} t_release=%{release_edge}
.param t_prepare=%{data_prepare} t_capture=%{capture_edge}
.param clock_share=%{clock_share} data_share=0.5
.param d_store=0 d_before=0 d_after=1 direction=-1 offset=0
* D crosses its threshold offset before (setup, direction -1) or after
* (hold, direction 1) the time CLK crosses its own.
.param t_change={t_capture + rc*clock_share + direction*offset - rd*data_share}

* CIRCUIT
VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VCLK %{clock_node} 0 PWL(0 0 {t_store} 0 {t_store+rc} {vdd} {t_release} {vdd} {t_release+rc} 0
+ {t_capture} 0 {t_capture+rc} {vdd})
VDATA %{data_node} 0 PWL(0 {d_store*vdd} {t_prepare} {d_store*vdd} {t_prepare+rd} {d_before*vdd}
+ {t_change} {d_before*vdd} {t_change+rd} {d_after*vdd})
X1 %{pins} %{cell}
CLOAD %{out_node} 0 {cload}

.control
set num_threads=1

* SEARCHES OF THE POINT
compose labels values %{labels}
compose directions values %{directions}
compose store_levels values %{store_levels}
compose before_levels values %{before_levels}
compose after_levels values %{after_levels}
compose data_shares values %{data_shares}
compose out_levels values %{out_levels}

let vclock = %{vdd}*%{clock_pct}/100
let band = 0.1*%{vdd}
let reach = %{reach}
let halving_limit = %{halving_limit}
let t_edge = %{capture_edge}
let t_end = %{stop} - 20p

* Every vector the loop assigns is made here, in the const plot. One made
* after a tran belongs to that tran's plot, which destroy all removes.
let k = 0
let value = 0
let q_old = 0
let q_new = 0
let vout = 0
let lo = 0
let hi = 0
let xps = 0
let x = 0
let pass = 0
let status = 0
let halvings = 0
let transients = 0
let refdelay = 0
let stage = 0

let i = 0
while i < %{count}
  let k = labels[i]
  let value = directions[i]
  alterparam direction = $&value
  let value = store_levels[i]
  alterparam d_store = $&value
  let value = before_levels[i]
  alterparam d_before = $&value
  let value = after_levels[i]
  alterparam d_after = $&value
  let value = data_shares[i]
  alterparam data_share = $&value
  let vout = out_levels[i]
  let q_old = store_levels[i]*%{vdd}
  let q_new = %{vdd} - q_old

  * BISECTION
  * Stages: 0 reference at the top of the range, 1 low end of the range,
  * 2 halving. Status: 0 closed, 1 no capture at the reference, 2 passes
  * at the low end, 3 still open after the halving limit.
  let lo = -reach
  let hi = reach
  let halvings = 0
  let transients = 0
  let refdelay = 0
  let status = 0
  let stage = 0
  while stage lt 3
    if stage eq 0
      let xps = reach
    end
    if stage eq 1
      let xps = -reach
    end
    if stage eq 2
      let xps = floor((lo + hi)/2)
    end
    let x = xps*1e-12
    alterparam offset = $&x
    reset
    tran %{time_step} %{stop}
    let transients = transients + 1

    * PASS RULE
    meas tran q_before find v(%{out_node}) at=$&t_edge
    meas tran q_end find v(%{out_node}) at=$&t_end
    let pass = 0
    if (abs(q_before - q_old) lt band) & (abs(q_end - q_new) lt band)
      meas tran delay trig v(%{clock_node}) val=$&vclock rise=2 targ v(%{out_node}) val=$&vout cross=LAST
      if stage eq 0
        let refdelay = delay
      end
      if delay le %{pushout}*refdelay
        let pass = 1
      end
    end
    destroy all
    echo offset_$&k = $&xps pass= $&pass

    if stage eq 2
      if pass eq 1
        let hi = xps
      else
        let lo = xps
      end
      let halvings = halvings + 1
    end
    if stage eq 1
      if pass eq 1
        let status = 2
        let stage = 3
      else
        let stage = 2
      end
    end
    if stage eq 0
      if pass eq 1
        let stage = 1
      else
        let status = 1
        let stage = 3
      end
    end
    if stage eq 2
      if hi - lo le 1
        let stage = 3
      else
        if halvings ge halving_limit
          let status = 3
          let stage = 3
        end
      end
    end
  end
  echo fail_$&k = $&lo
  echo pass_$&k = $&hi
  echo reference_$&k = $&refdelay
  echo transients_$&k = $&transients
  echo status_$&k = $&status
  let i = i + 1
end
.endc
.end
