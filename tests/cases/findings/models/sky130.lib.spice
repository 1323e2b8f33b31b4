* Model library of one section whose device file includes a shared one
.lib tt
.param mc_mm_switch=0
.include tt/device.spice
.endl tt
