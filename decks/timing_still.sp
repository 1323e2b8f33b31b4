        * RULE 1: Q holds its level from the data start on, within the band.
        * qpre is moved off the band so that the capture rule below neither
        * passes nor divides by a reference delay that this rule never sets.
        if rules[i] eq 1
          let tfrom = data_starts[i]
          meas tran qmax max v(%{out_node}) from=$&tfrom to=$&tmeas
          meas tran qmin min v(%{out_node}) from=$&tfrom to=$&tmeas
          if (qmax - qinit*%{vdd} lt band) & (qinit*%{vdd} - qmin lt band)
            let pass = 1
          end
          let qpre = -%{vdd}
        end
