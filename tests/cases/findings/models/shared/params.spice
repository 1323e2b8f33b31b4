* Shared parameters
.param width_scale=1.0
