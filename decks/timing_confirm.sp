        * MODE 3: a pass at the start and one step below it end the search
        if mode eq 3
          if (was eq 0) & (pass eq 1)
            let phase = 1
          end
          if (was eq 2) | ((was eq 1) & (pass eq 0))
            let phase = 20
          end
        end
