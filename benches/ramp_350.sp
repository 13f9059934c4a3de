* leoci ramp_350: linearity ramp at 350 ms/s, both ways as the 250 ms/s ramp
.include ramp.sp

.param tclk=2.857n lead=7
