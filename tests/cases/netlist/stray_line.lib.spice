* Model library with an element line inside a section
.lib tt
.param mc_mm_switch=0
.include continuous/nokit_models.spice
R1 a b 10
.endl tt
