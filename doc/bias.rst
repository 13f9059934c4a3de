Bias generator
==============

The bias generator ``leoci_bias`` drives VBN, the gate of every NMOS tail current source in the converter. A beta-multiplier core on an rppd resistor sets a current whose transconductance follows the resistor. A reference branch copies four times that current into a diode-connected sg13_lv_nmos of L = 0.26 um. Every tail has the same length and mirrors that device, drawing 20 uA per um of width at typical with its drain at 0.3 V.

Design
------

In the core, xn1 (diode) and xn2 (eight times wider, as four instances) share the gate node ``core``, and the rppd resistor xr in the source of xn2 sets the current, 11.5 uA in each branch at typical. The PMOS pair xp1 and xp2 closes the loop through the diode node ``vp``.

The drain of xn2 does not sit on ``vp``. At slow_cold an sg13_lv NMOS near weak inversion changes its current by 2.5 to 12% for 57 mV of drain voltage, even at L = 2 um, and ``vp`` follows the supply. An NMOS cascode xc therefore holds the drain node ``d2`` at a voltage set by a replica. xpr feeds half the branch current through xrep, which runs at the current density of xc, and through the resistor xrr into ``src``. The drain of xn2 then sits one xrr drop above ``src``, 0.13 to 0.24 V over the corners. That drop and the voltage on xr both scale with the sheet resistance and with the core current, so xn2 and xc both stay in saturation from slow_cold to fast_hot down to 95% of the supply.

The reference branch xpo1 to xpo4 (four units of xp2) feeds 46 uA into xref (W = 2.7 um, L = 0.26 um). Because VBN lies outside the core loop, the tail gates load only VBN and do not slow the core.

Start-up and power-down
-----------------------

The weak PMOS xsup pulls node ``kick`` high whenever the core is off. With PD low, xk1 and xk2 then draw current out of ``vp`` and turn on every PMOS of the cell. Once ``core`` conducts, xsen pulls ``kick`` to VSSA and the kick stops. In operation ``kick`` rests at 12 to 22 mV, and xsup draws 1.9 uA. Because ``kick`` is already high during power-down, the kick starts as soon as ``pdb`` rises.

PD high turns off xk2, which disables the start-up, pulls ``vp`` to VDDA through xoffp so that every PMOS is off, and pulls ``core`` and VBN to VSSA through xoffc and xoffn. The replica and cascode nodes discharge through xrep and the resistors. No path from VDDA to VSSA remains. The inverter xpdp and xpdn makes ``pdb``.

Schematic
---------

Each column is one branch, from VDDA at the top to VSSA at the bottom. The gate of each device is in parentheses, and node voltages are the typical operating point.

::

    VDDA     xp1 (vp)       xp2 (vp)           xpr (vp)          xpo1..4 (vp)     xsup (VSSA)
              |              |                  |                 |                |
             core 0.476     vp 0.541           vcas 0.704        VBN 0.504        kick 0.016
              |              |                  |                 |                |
             xn1 (core)     xc (vcas)          xrep (vcas)       xref (VBN)       xsen (core)
              |              |                  |                 |                |
    VSSA      +             d2 0.311           rr 0.307           +                +
                             |                  |
                            xn2a..d (core)     xrr
                             |                  |
                            src 0.131 <---------+
                             |
                            xr
                             |
    VSSA                     +

    start-up kick:     vp -- xk1 (kick) -- kickn -- xk2 (pdb) -- VSSA
    power-down clamps: xoffp from vp to VDDA (pdb), xoffc on core (PD), xoffn on VBN (PD)
    power-down inverter: xpdp, xpdn, PD to pdb

Ports
-----

======  =========  ==============================================================
Port    Direction  Description
======  =========  ==============================================================
VDDA    supply     analog supply, 1.14 to 1.26 V
VSSA    supply     analog ground
PD      input      power-down, active high, levels VSSA and VDDA
VBN     output     gate voltage of every NMOS tail (L = 0.26 um), VSSA in power-down
======  =========  ==============================================================

Sizes
-----

==============  ===========  =====================================================
Device          W / L (um)   Reason
==============  ===========  =====================================================
xp1, xp2        1.5 / 0.5    core mirror unit, 11.5 uA
xn1             1 / 0.5      core diode, L = 0.5 for matching
xn2a..d         2 / 0.5      K = 8 against xn1
xr              1 / 29       rppd, sets the core current
xc              4 / 0.5      cascode on xn2
xpr             0.75 / 0.5   half a unit, replica current 5.9 uA
xrep            2 / 0.5      replica of xc at the same current density
xrr             0.5 / 58     rppd, drain-source voltage of xn2
xpo1..4         1.5 / 0.5    four units, 46 uA into xref
xref            2.7 / 0.26   tail length, 20 uA/um in the tails at typical
xsup            0.15 / 3     weak pull-up of kick, 1.9 uA
xsen            1 / 0.26     releases the kick once the core conducts
xk1             0.3 / 0.5    limits the kick current
xk2, xoff*      0.3 / 0.13   small switches, leakage only in power-down
xpdp            0.3 / 0.13   power-down inverter, minimum
xpdn            0.15 / 0.13  power-down inverter, minimum
==============  ===========  =====================================================

Two plain capacitors model the wiring of ``vp`` (3 fF) and ``core`` (2 fF).

Results
-------

The testbench ``benches/startup.sp`` releases PD after 20 ns with the supply at vdd, and in a second transient ramps the supply from 0 to vdd in 10 us with PD low. The load is one tail of W = 9.5 um with its own drain source, four more front-end tails of 9.5 um, 15 second-stage tails of 4 um and 15 latch tails of 1.25 um (126.25 um at L = 0.26 um, drains at 0.3 V) and 50 fF of wire. The cell starts from its power-down state or from zero supply, without initial conditions. Settling is counted from the PD edge, or from the time the supply reaches 95% of vdd, to the last exit of the 9.5 um tail current from a band of 2% around its final value.

===============================================  =========  =========  ========
Figure                                           typical    slow_cold  fast_hot
===============================================  =========  =========  ========
settle_ns, set by the PD release                 5.99       5.86       6.00
supply ramp, tail inside the band before 95%     523 ns     334 ns     537 ns
bias_ua, 9.5 um tail                             190.3      144.9      262.6
tail current per um, drain at 0.30 V (uA)        20.0       15.2       27.6
tail current per um, drain at 0.25 V (uA)        19.3       14.7       26.4
VBN (V)                                          0.504      0.545      0.477
cell supply current (uA)                         76.8       55.8       111.9
pd_current_na                                    0.77       0.015      37.9
tail change from 95% to 100% of vdd (%)          0.93       1.19       0.80
VBN load, tails and wire (fF)                    382        371        401
===============================================  =========  =========  ========

The rows settle_ns, bias_ua and pd_current_na are the figures of ``signoff sim signoff/leoci.toml startup --corner NAME`` on the schematic, run at each of the three corners. The ramp row comes from the same deck with the ramp's own settling time printed as well. That time was negative at every corner, and the row gives how long before the 95% point the tail current had entered the band for good. The bench takes about 20 s a corner. The other rows come from operating-point, DC and AC runs of the cell with the same load at the same corner settings, made outside the repository. Following the constant-gm law, the tail current falls to 15.2 uA/um at slow_cold and rises to 27.6 uA/um at fast_hot.

With the kit's mismatch models (mos_tt_mismatch) the 9.5 um tail current over 40 seeds at typical has a mean of 191.1 uA and a standard deviation of 11.9 uA (6.2%), which includes the mismatch between tail and reference device. The start-up bench at typical with mismatch, seeds 1 to 6, settled in 5.9 to 6.3 ns.

The tail load as specified measures 382 fF at typical, of which 332 fF are tail gates. This exceeds the 0.3 pF given for VBN in the LEOCI architecture (Blocks), and the start-up meets its 15 ns budget with it. Extracted layout, other supply and temperature combinations and mismatch at the extreme corners were not run.

Design failures
---------------

Late release of the kick. The first version sensed VBN to end the kick. The kick held ``vp`` low until VBN was near its final value, by which time the tail current overshot by 30 to 100% and recovered with the core's closed-loop time constant of about 1.5 ns, so it settled in 9.8, 11.8 and 8.0 ns at typical, slow_cold and fast_hot. Sensing ``core`` releases the kick as soon as the core can sustain itself. With that change and the core resized as described below, the settling fell to 5 to 6 ns, and the final cell overshoots by about 7%.

Mismatch of a short core. A core of L = 0.26 um devices settled fastest but gave a standard deviation of 12% in the tail current over 20 seeds. The core moved to L = 0.5 um with K = 8, which brought the spread to 7 to 8% in runs of 16 to 24 seeds. The final cell gives 6.2%.

Supply ramp. With xn2 hanging directly on ``vp``, the tail current changed by 3.3% between 95% and 100% of the supply, and the ramp case settled 180 ns after the supply reached 95%. The cause is the drain-induced barrier lowering of xn2 in weak inversion, and longer devices (up to L = 2 um) still left 1.7%. The cascode xc fixed it, but three ways of biasing it failed first. With its gate on VBN, the tail load entered the core loop and the start-up took 13 to 13.5 ns at slow_cold and fast_hot. With its gate on a resistor drop in the reference or core branch, the bias moved with the current it was meant to steady, giving 1.9% at slow_cold or a start-up of 17 to 21 ns. A regulated cascode that set ``d2`` to the gate-source voltage of a transistor lost the window between corners, because that voltage falls by 0.19 V from slow_cold to fast_hot while ``src`` rises, so xn2 left saturation at fast_hot. The replica bias ties ``d2`` to ``src`` through a resistor drop that tracks it, and the change fell to 0.8 to 1.2%.

Dead-bias check. The settling measure alone would pass a bias that never starts, since a constant leakage current stays inside its own band. The testbench reports the whole 80 ns window when the final tail current is below 20 uA. With xk2 held off, it printed 80 ns.
