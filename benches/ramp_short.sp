* leoci ramp_short: the linearity ramp over transitions 5 to 7 only, both ways, for the accuracy check of its settings
.include ramp.sp

.param vlow=-0.2 steps=32
