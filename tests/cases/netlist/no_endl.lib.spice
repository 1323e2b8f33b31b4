* Model library whose tt section is never closed
.lib tt
.param mc_mm_switch=0
.include continuous/nokit_models.spice
