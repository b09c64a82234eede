* wire load scale
.param wire_scale=1
