
  * CLEAR POINT
  * the data pin is the clear pin, and its last fall clears Q
  if kinds[i] eq 2
    let value = offsets[i]
    alterparam x = $&value
    reset
    tran $&tstep $&tstop
    meas tran cell_fall_$&k trig v(%{data_node}) val=$&vdata_fall fall=last targ v(%{out_node}) val=$&vfall_out fall=last
    meas tran fall_transition_$&k trig v(%{out_node}) val=$&vhigh_fall fall=last targ v(%{out_node}) val=$&vlow_fall fall=last
    destroy all
  end
