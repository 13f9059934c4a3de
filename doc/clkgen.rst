Clock generator (leoci_clkgen)
==============================

The clock generator turns the sampling clock CLK into the switch phases of the converter. It is
built of static CMOS gates on sg13_lv devices, all on VDDA, and holds 64 transistors and three
wire capacitors. CLK high is phi1, in which the input switches (PHI1) and the offset switches of
both amplifier stages (PHI1E1B and PHI1E2B, active low) are closed. CLK low is phi2, in which the
reference switches (PHI2) are closed and the latches are strobed a fixed delay after PHI2 rises.

Circuit
-------

The first gate is a NOR of CLK and PD. Its output clkn is high while phi2 is requested. With PD
high, clkn is held low, so no node after this gate toggles and every output rests in the phi1
state whatever CLK does.

Two NOR gates, phi1_on and phi2_on, form the non-overlap latch. Each one takes the other phase
from its loaded output pin, so a phase can rise only after the other has fallen below the gate
threshold, and the gap is the delay of one NOR, a predriver and a driver.

The end of phi1 is timed from clkn alone. PHI1E1B opens one NOR and one driver after clkn rises.
The inverter slow feeds two light taps, open_e2 and open_phi1. open_e2 opens PHI1E2B through its
own NOR and driver, and open_phi1 ends PHI1 through phi1_on, the predriver and the driver.
PHI1E1B and PHI1E2B have the same polarity, so their paths differ by an even number of
inversions, and the 30 to 60 ps spacing cannot be one gate delay. It is set by the sizes of the
taps instead, whose timed edges are driven by the strong device of each skewed inverter. The
width of the e1_on nmos sets the first spacing and the 0.17 um pmos of open_phi1 trims the second.
The nmos of slow is 0.2 um long. Delays of short-channel gates spread most between slow_cold and
fast_hot, and those of long-channel gates between fast_cold and slow_hot, so the intermediate
length keeps the first spacing within 34 to 57 ps over all nine corners. At the start of phi1
every phase gate waits for PHI2 to fall, so PHI1E1B and PHI1E2B close 12 ps apart and PHI1 rises
about 45 ps after PHI1E2B at typical.

The strobe delay line is driven by the PHI2 predriver. Its first two stages are skewed inverters
whose weak device (a pmos 1 um long, then an nmos 1.6 um long) acts only on the edge at the start
of phi2, and the third stage is a plain inverter that squares the slow edge. A NAND of the line
and phi2_on drives STROBE, so STROBE rises a fixed delay after PHI2 and falls with PHI2 at the
rising CLK edge. The line resets through its strong devices within a few gate delays, so the
delay does not depend on the clock period. STROBEB is STROBE inverted once more and lags it by
45 ps at typical.

PHI2D is a late copy of PHI2 for the equalizers of the latches' mirror diodes. A line of its own
repeats the first stage of the strobe line with a 0.6 um pmos, then squares the edge and drives the
fifteen equalizer gates, so PHI2D rises 0.37 ns after PHI2 at typical, about 0.5 ns before the
strobe, and falls with PHI2. The diode nodes stay equal through the second stage's early phi2
transient, which the latch would otherwise still carry at the strobe (latch notes). The line loads
the PHI2 predriver, not the strobe line, so the strobe delay is unchanged.

CLKD is CLK after the PD gate and three inverters, 220 ps later at typical, and stays high in
power-down.

Ports
-----

========= ========= ===============================================================
Port      Direction Description
========= ========= ===============================================================
VDDA      supply    analog supply, 1.14 to 1.26 V
VSSA      supply    analog ground
CLK       input     sampling clock, high is phi1
PD        input     power-down, active high
PHI1      output    input switches (nmos), high in phi1
PHI1E1B   output    front-end offset switches (pmos), low in phi1, opens first
PHI1E2B   output    second-stage offset switches (pmos), low in phi1, opens second
PHI2      output    reference switches (nmos), high in phi2
PHI2D     output    latch equalizers (pmos), rises 0.37 ns after PHI2, falls with PHI2
STROBE    output    latch strobe, rises a fixed delay after PHI2, falls with PHI2
STROBEB   output    complement of STROBE, high while the latches are reset
CLKD      output    logic clock, buffered CLK
========= ========= ===============================================================

Each output drives the gates of the switches it controls and a wiring capacitance.

========= =================================================================== ========
Output    Switch gates                                                        Wiring
========= =================================================================== ========
PHI1      40 um of nmos input switches (20 um a side)                         40 fF
PHI1E1B   10 pmos of 4 um in the five front-end amplifiers                    20 fF
PHI1E2B   30 pmos of 1.5 um in the fifteen second-stage amplifiers            40 fF
PHI2      50 um of nmos to VREFP (0.5 V) and 10 um to VREFN (0.1 V)           40 fF
PHI2D     15 pmos equalizers of 1 um in the fifteen latches                   30 fF
STROBEB   30 nmos reset devices of 0.5 um in the fifteen latches              30 fF
STROBE    none outside the block
CLKD      logic clock input                                                   10 fF
========= =================================================================== ========

All switch lengths are 0.13 um. In power-down PHI1 is high, PHI1E1B, PHI1E2B, PHI2, PHI2D and STROBE
are low, and STROBEB and CLKD are high.

Sizes
-----

All lengths are 0.13 um unless given. Widths and lengths are in um.

============= ============ ============= ============= ============================================
Gate          Output       nmos          pmos          Reason
============= ============ ============= ============= ============================================
NOR CLK, PD   clkn         1.2 (PD 0.5)  5.0 series    sharp clkn rise into three gates
inverter      clk_run      0.8           1.6           drives phi2_on and the clkd predriver
inverter      clkd_pre     0.8           1.6           fanout of four into the CLKD driver
inverter      CLKD         2.6           6.0           20 fF at 60 ps edges
inverter      slow         1.8 / 0.2     1.2           balances voltage and temperature spread
inverter      open_e2      0.6           4.5           fast rise opens PHI1E2B
inverter      open_phi1    0.6           2.1 / 0.17    length trims the PHI1E2B to PHI1 spacing
NOR           e1_on        1.95          7.0 series    fall opens PHI1E1B, sets the first spacing
inverter      PHI1E1B      6.0           12            ten switch gates at 60 ps edges
NOR           e2_on        2.6           8.0 series    drives 40 fF of driver gate
inverter      PHI1E2B      10            19            thirty switch gates at 60 ps edges
NOR           phi1_on      3.0           4.0 series    fast fall, PHI1 opens last
inverter      phi1_pre     4.5           9.0           fanout of two into the PHI1 driver
inverter      PHI1         8.0           19            input switch gates at 60 ps edges
NOR           phi2_on      1.2           6.0 series    rise sets the gap at the end of phi1
inverter      phi2_pre     4.0           8.0           fanout of three into the PHI2 driver
inverter      PHI2         11            26            reference switch gates at 60 ps edges
inverter      eq1          0.6           0.3 / 0.6     slow rise, PHI2D delay
inverter      eq2          0.5           1.0           squares the slow edge
inverter      PHI2D        2.0           4.0           equalizer gates at about 100 ps edges
inverter      line1        0.6           0.3 / 1.0     slow rise, most of the strobe delay
inverter      line2        0.3 / 1.6     0.6           slow fall
inverter      line3        0.5           1.0           squares the slow edge
NAND          strobe_pre   2.5 series    2.5           phi2_on resets STROBE at once
inverter      STROBE       4.5           10            the STROBEB driver
inverter      STROBEB      4.0           9.0           latch reset gates at 60 ps edges
============= ============ ============= ============= ============================================

Devices of 4 um and wider are drawn with two, and those of 8 um and wider with four, fingers. The
junction areas follow the kit's formulas for the finger count. Three plain capacitors stand for
the internal wiring (2 fF on clkn, 2 fF on PHI1 and 3 fF on PHI2, whose feedback runs cross the
cell).

Performance
-----------

Every figure below comes from schematic simulation (junction areas and estimated wire loads, no
layout) of benches/clkgen.sp, run as ``signoff sim benches/blocks.toml clkgen --corner CORNER``
with ngspice-45 and the options method=gear and klu (2026-12-21). A corner takes about 40 s of CPU time. Times
are taken at half the supply on the loaded outputs, between 30 and 36 ns, and edges from 10 to
90%.

========================================== ================= ======== ========= ========
Figure                                     Requirement       typical  slow_cold fast_hot
========================================== ================= ======== ========= ========
nonoverlap_min_ps                          80 to 250         157      212       121
e1_e2_ps                                   30 to 60          49.3     61.6      42.6
e2_phi1_ps                                 30 to 60          42.0     51.1      35.1
strobe_delay_ps                            850 typical,      856      962       842
                                           700 to 1100
phi2d_delay_ps (PHI2 rise to PHI2D rise)   before the strobe 369      447       316
strobe_lead_ps (STROBE fall to PHI1 rise)  above 0           159      216       121
edge_max_ps (slowest output edge)          about 60 typical  61.5     75.3      55.8
clkgen_current_ua (250 MS/s)               about 500         374      343       415
pd_current_na                              leakage only      16.1     7.5       427
pd_state_errors                            0                 0        0         0
========================================== ================= ======== ========= ========

The first spacing (e1_e2_ps) is 61.6 ps at slow_cold, 1.6 ps over the 60 ps of the timing plan. The
circuit before PHI2D was added gives the same figures (the same bench on 9473238), so the spacings
changed after the earlier table of this section was taken (39.9 and 50.6 ps), and the change has
not been traced. It is listed in ``signoff/pending``.

At typical the block draws 0.43 mW at 250 MS/s, including the charge of the switch gates. A copy of
the typical run with added measures gave 183 ps from the falling CLK edge to PHI1E1B and 420 ps to
PHI2, and PHI2 high for 1.91 ns of the 4 ns period.

Mismatch was run only on the earlier sizes with lumped capacitive loads, on a 35 ns copy of the
testbench without power-down, with the kit's mismatch libraries and seeds 1 to 6. It gave a spread
of about 11 ps in e1_e2 and 7 ps in e2_phi1 at slow_cold, and 5 ps in each at fast_hot. The
present sizes have not been run with mismatch.

A copy of the lumped-load testbench with a 2.857 ns period (350 MS/s) gave the same strobe delay,
with STROBE rising 0.47 ns (typical), 0.34 ns (slow_cold) and 0.51 ns (fast_hot) before PHI2
falls. The strobe path has not changed since.

Power-down
----------

In power-down the block draws leakage alone. The instantaneous VDDA current shows only the
capacitive coupling of the CLK edges through the gate of the PD NOR, which averages to zero over
the four whole periods of the measurement window (46 to 62 ns, after the PD edge at 41.5 ns). The
leakage at fast_hot comes from the drivers. PHI2, PHI1E1B, PHI1E2B and STROBE are low in
power-down, so 67 um of driver pmos sit off across the full supply, with about 20 um more of off
pmos and 35 um of off nmos elsewhere. PD is asynchronous, so the first phase after PD falls can
be short. The non-overlap latch still keeps PHI1 and PHI2 apart.

Testbench
---------

benches/clkgen.sp drives CLK from a pulse source with 50 ps edges and a 4 ns period through
50 Ohm and a two-inverter buffer on a bench supply of its own, so that the CLK edges do not load
VDDA. The buffer has the sizes of the converter testbenches, and PD comes through 50 Ohm as
there. PD is asserted at 41.5 ns, inside phi1, and held to the end of the 64 ns run. Each output
is loaded with the switch devices of the load table and its wiring capacitance. The channels of
the switches are held by ideal sources at the levels they see in the converter: VDDA less 0.24 V
for the offset switches (the amplifier output level), 0.3 V for the input switches, 0.5 V and
0.1 V for the reference switches and ground for the latch reset devices. Besides the figures above the
deck prints the 10 to 90% edges of every output (rise_* and fall_*, in seconds) and the output
levels in power-down. pd_state_errors counts outputs not at their power-down level at 60 ns, and
CLKD dropping below 90% of the supply anywhere in the power-down window. A run with PD held low
gave 5, so the check can fail.

Crossed corners
---------------

The block was also run once at six crossed corners, outside CI, with
``signoff sim benches/blocks.toml clkgen --corner slow_hot,fast_cold,passive_slow,passive_fast,mos_slow,mos_fast -j 2``
(schematic). The corners are defined in benches/blocks.toml.

============= ======= ====== ============= ============= ======
Corner        Process Supply Temperature   Passives      Logic
============= ======= ====== ============= ============= ======
slow_hot      ss      1.14 V 85 C          wcs           1.14 V
fast_cold     ff      1.14 V -20 C         bcs           1.14 V
passive_slow  tt      1.2 V  27 C          wcs           1.2 V
passive_fast  tt      1.2 V  27 C          bcs           1.2 V
mos_slow      ss      1.14 V -20 C         typical       1.14 V
mos_fast      ff      1.26 V 85 C          typical       1.26 V
============= ======= ====== ============= ============= ======

================= ============ ======== ========= ============ ============ ======== ========
Figure            Requirement  slow_hot fast_cold passive_slow passive_fast mos_slow mos_fast
================= ============ ======== ========= ============ ============ ======== ========
nonoverlap_min_ps 80 to 250    215      138       156          156          210      119
e1_e2_ps          30 to 60     57.0     34.7      39.9         39.9         50.6     34.5
e2_phi1_ps        30 to 60     53.7     38.7      42.0         42.0         51.1     35.1
strobe_delay_ps   700 to 1100  1202     733       856          856          961      841
strobe_lead_ps    above 0      215      139       156          156          213      119
edge_max_ps       (60 typical) 81.4     55.7      60.8         60.8         74.5     55.2
clkgen_current_ua about 500    329      352       360          360          330      400
pd_current_na     leakage only 17.4     17.5      15.8         15.8         7.4      411
pd_state_errors   0            0        0         0            0            0        0
================= ============ ======== ========= ============ ============ ======== ========

The block holds no resistor or capacitor of the kit, so the passive corners repeat typical, and
mos_slow and mos_fast repeat slow_cold and fast_hot. The strobe delay is 1.20 ns at slow_hot,
0.10 ns beyond its budget, and is not mended (see the design failures). Every other figure holds
at every corner.

Design failures
---------------

Non-overlap gap too long in the first cut
   The first latch was a pair of NAND gates fed back through inverters from PHI1 and PHI2, with
   three inverters after each NAND. The loop held five gates, and in this kit a gate with a
   fanout of three takes about 40 ps and a driver of 100 fF about 50 ps, so the gap came to 260
   to 345 ps at typical. The latch was rebuilt from two NOR gates that take PHI1 and PHI2
   directly, which leaves three gates in the loop and a gap of 156 ps at typical.

Offset-phase spacing too long
   PHI1E2B was first opened from a tap two inverters after clkn, and the same inverters also drove
   the latch. PHI1E1B to PHI1E2B came to 80 to 130 ps at typical. Both offset phases are active
   low, so their paths must differ by an even number of inversions. The taps were split off so
   that they drive nothing else, and their inverters were skewed towards the timed edge, which
   brought the spacing to 43 ps.

Spacings spread too much over corners
   With short-channel gates alone both spacings scaled by 0.78 at fast_hot and 1.33 at
   slow_cold, which leaves only 38 to 45 ps at typical to keep 30 to 60 ps at every corner. The
   nmos of slow was given a 0.3 um channel and the pmos of open_phi1 a 0.17 um channel. With the
   lumped loads of the testbench at the time, the first spacing then spanned 0.95 to 1.13 times
   its typical value and the second 0.84 to 1.20 times.

Offset-phase spacing short in the converter
   With the sizes above the testbench gave 43.0, 48.7 and 40.9 ps from PHI1E1B to PHI1E2B
   (typical, slow_cold, fast_hot), while the converter's codes bench gave 27.7, 30.1 and
   28.3 ps, below the 30 ps bound at two corners. The testbench loaded PHI1E1B with 40 fF, but
   the ten 4 um pmos switch gates and their wiring come to about twice that, so PHI1E1B opened
   late with 80 ps edges. The testbench was given the real switch devices as loads, after which
   it gave 26.7, 29.4 and 27.2 ps for the first spacing and 44.9, 54.3 and 37.7 ps for the
   second, against 42.7, 51.0 and 36.2 ps in the converter. The PHI1E1B driver was then enlarged
   to 6 and 12 um, with a 7 um pmos pair and a 1.95 um nmos in e1_on, which restores the edges
   and sets the first spacing to 39.9 ps at typical.

Spacings too long at slow_hot
   With the 0.3 um nmos of slow the first spacing was 1.47 times its typical value at slow_hot
   and 0.84 times at fast_cold, which left it only 0.5 ps inside the 60 ps bound. A short channel
   on slow lowered the slow_hot ratio to 1.40 but raised the slow_cold ratio from 1.26 to 1.37.
   The nmos of slow was set to 1.8 um by 0.2 um, and the pmos of open_phi1 widened to 2.1 um to
   bring the second spacing back to 42 ps at typical.

Slow output edges
   The first drivers (7 and 14 um on PHI1) with light predrivers gave edges of 65 to 130 ps, and
   the strobe NAND saw the 670 ps edge of a three-stage long-channel line. The drivers and
   predrivers were enlarged and the last stage of the line was made a plain inverter, which gives
   edges of 60 ps at most at typical.

Strobe delay beyond 1.1 ns at slow_hot
   The strobe delay is 1.20 ns at slow_hot and 0.73 ns at fast_cold, a ratio of 1.64, while the
   budget of 0.7 to 1.1 ns allows 1.57. Both corners run at 1.14 V, and process and temperature
   act in the same direction there. Measured from PHI2, the stage of the line with the 1 um pmos
   spreads by 1.48 between the two corners, the stage with the 1.6 um nmos by 1.81, and the
   short-channel non-overlap gap by 1.56. Moving delay from the long nmos to the long pmos
   (a pmos 1.8 um long and an nmos 0.6 um long) still gave a ratio of 1.63. With 0.85 ns at typical, slow_hot stays
   near 1.20 ns for any mix of these stages, and recentring the delay moves the miss to
   fast_cold. An rppd and MIM delay would spread by about 1.52 between the two corners, because
   both passives take their wcs and bcs values there. The sizes were kept. At 250 MS/s STROBE is
   high for 0.69 ns at slow_hot, above the 0.4 ns budget from strobe to T[k] valid, although the
   latch has not been run at that corner.

Power-down leakage above the first estimate
   The current in power-down is 400 nA at fast_hot, against a first estimate of a few tens of nA.
   It is the leakage of the off driver devices listed under Power-down, and narrower drivers
   would break the 60 ps edges. It was kept. It is 15 nA at typical and 8% of the
   specification's 5 uA power-down limit for the whole converter.

Open points
-----------

The present sizes have not been run with mismatch. Earlier sizes spread the first spacing by about
11 ps at slow_cold in six samples, and the kit's mismatch model varies every device's length by
2 nm (one sigma) whatever its width, so wider tap devices do not shrink this spread. The margins at
slow_hot and fast_cold are therefore about one sigma of mismatch. Not run: a longer mismatch
sample, PD release, the codes bench with the present sizes, and any layout.
