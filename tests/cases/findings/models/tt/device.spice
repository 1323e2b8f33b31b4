* Device of section tt
.include ../shared/params.spice
.model nshort nmos level=1 vto={0.4*width_scale}
