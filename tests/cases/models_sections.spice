* Sections for models_good.spice; only the one asked for may be read
.lib typical
.param scale_cj = 2
.endl typical

.lib broken
.param = 3
.endl broken
