* Model library with two sections, for the section boundary test
.lib tt
.param mc_mm_switch=0
.include continuous/nokit_tt.spice
.endl tt

.lib ss
.param mc_mm_switch=0
.include continuous/nokit_ss.spice
.endl ss
