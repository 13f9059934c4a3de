* leoci ramp_short_reference: the short ramp with gear, trtol 1 and reltol 1e-4, the accuracy reference
.include ramp_short.sp

.option method=gear xtrtol=1 reltol=1e-4
