* wire load scale, doubled
.param wire_scale=2
