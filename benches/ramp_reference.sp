* leoci ramp_reference: the linearity ramp at trtol 1 and reltol 1e-4, the accuracy reference for ramp
.include ramp.sp

.option xtrtol=1 reltol=1e-4
