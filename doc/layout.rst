Front-end layout
================

The drawn core ``leoci_frontend`` holds the five front-end slices of the converter: their Cu1
capacitors with the input and reference switches, the five ``leoci_fe_amp`` amplifiers with their
neutralization capacitors, and the Cu2 interpolation array that drives the thirty second-stage
inputs. Its schematic is ``cells/leoci_frontend.spice``. One Magic script,
``layout/leoci_frontend.tcl``, draws the cell from the kit's device generators (``sg13_lv_nmos``,
``sg13_lv_pmos``, ``cap_cmim`` and ``rppd``), and every wire is an explicit rectangle. The five
slices are identical tiles at 44 um pitch above one shared Cu2 array. The cell measures 220.0 um by
93.95 um (20669 um²), and the substrate is tied to VSSA only.

.. image:: frontend_layout.png
   :width: 90%

Positions below are the script's coordinates in um. Tile s (0 to 4) has its middle at
x = 22 + 44 s, the input pairs are centred at y = 50, and the cell outline runs from y = 3.2 to
97.15.

Floorplan
---------

From the bottom edge upward the cell contains:

1. the Cu2 array, seven rows from y = 4.6 to 27.4, whose column straps carry the ports ``SP1`` to
   ``SP15`` and ``SN1`` to ``SN15``;
2. the VSSA level and the four slice-output levels on Metal3, y = 30 to 34;
3. a VSSA line on Metal1 and the VDDA, PHI1E1B and VBN buses on Metal3, y = 35.4 to 39.8;
4. the five amplifiers, one in the middle of each tile;
5. the gate routes and the neutralization capacitors, y = 55 to 60;
6. the Cu1 arrays, one for each half tile, centred at y = 71.6;
7. the bottom-plate buses on Metal3, the switch tap strip and the switches, y = 80.6 to about 87;
8. the input, clock and reference buses on Metal4, y = 87.6 to 97.

Every tile is mirror-symmetric about its middle. The P half, which holds the P-side Cu1 group, its
switches and the pair device with gate ``GPs``, lies on the left, and the N half on the right. The
script draws a half once in d, the distance from the tile's middle, and mirrors it by a sign. Only
the heights of the two capacitor crossings and the widths of the reference switches, which depend on
the reference, break the symmetry. The five tiles differ only in which Cu1 units belong to which
bottom-plate net and in the switches that follow from it.

Amplifier
---------

=======================  ============  ==============================================  ======  ======
Device                   Generator     Size                                            d (um)  y (um)
=======================  ============  ==============================================  ======  ======
input pair (M1, M2)      sg13_lv_nmos  ten fingers of 2 um, L 0.13 um, guard ring      0       50.0
tail (M3)                sg13_lv_nmos  two fingers of 4.75 um, L 0.26 um, guard ring   0       42.4
offset switch (M4, M5)   sg13_lv_pmos  one finger of 2 um, L 0.13 um, no ring          4.3     49.0
load (R1, R2)            rppd          1 um by 9.4 um, guard ring                      7.6     42.47
neutralization (C1, C2)  cap_cmim      1.45 um by 1.45 um                              11.0    59.0
=======================  ============  ==============================================  ======  ======

The input pair is turned a quarter turn, so its fingers run across the tile at 0.51 um pitch. From
the bottom they are ordered dummy, A, A, B, B, B, B, A, A, dummy. The A fingers form M1 (gate
``GPs``, drain ``ONs``) and the B fingers M2 (gate ``GNs``, drain ``OPs``), four of 2 um each as in
the schematic, with a common centroid at the pair's centre. The generator draws a gate contact at
both ends of every finger, and neighbouring contacts of two nets would stand 0.08 um apart. The A
fingers therefore keep only their contacts on the P side and the B and dummy fingers only theirs on
the N side, and neighbouring contacts of one net are merged on Metal1 and Metal2. The gates of the
two dummies are tied to their own source and drain, which both lie on the tail, so that the dummies
drop out of the extracted netlist. A Metal3 strap along the tile's middle joins the pair's source
regions to the tail's drain. The tail's gates sit on VBN and its sources on its ring.

In each half the gate strap runs on Metal3 over the pair's gate contacts, 1.12 um to 1.32 um from
the middle, and rises to y = 55.1. The drain strap runs one layer higher, on Metal4, to keep the two
apart, over the drain regions 0.45 um to 0.75 um from the middle. It drops to the half's output
track, a Metal3 line at y = 47.45 that reaches out to the load. The offset switch has no guard ring,
whose metal would couple the gate to VDDA. Its inner contact row goes to the gate strap, its outer
row to the output track, and a separate n-tap beyond the outer row ties its well to VDDA. Its
contact rows cover half the finger, because the coupling between them counts 1 + A1 times at the
gate, and the switch has resistance to spare. Its gate goes down on Metal2 to PHI1E1B. The load's
upper contact lands on the output track and its lower contact on VDDA, and the pair, tail and load
rings are tied to the VSSA line on Metal1.

Each output leaves the half on a Metal4 drop 2.6 um from the middle. It runs from the output's
Metal3 level below the amplifiers up to the crossing of the other half's neutralization capacitor.

Gate route and neutralization
-----------------------------

The gate strap turns outward on Metal3 at y = 55 and runs to the middle of its half's Cu1 array,
11 um from the tile's middle. From there a Metal4 riser climbs to the array's centre at y = 71.6,
passing between the two lower units of the core. A stub of the gate net continues on Metal4 between
the two upper units and under the dummy ring, so that all four units couple to the gate alike
(within 0.04 fF). Without it the lower units coupled 0.15 fF more than the upper ones, which put the
trip points before the latch up to 2.44 mV from their levels (bench ``agreement``, typical, without
mismatch).

The neutralization capacitor stands on this riser at y = 59, its top plate reaching the gate through
a Metal5 island at y = 56.8. Its bottom plate crosses the tile's middle on Metal5 to the other
half's output drop, which puts ``GPs`` on ``OPs`` and ``GNs`` on ``ONs`` as in the schematic. The P
half's crossing runs at y = 59.8 and the N half's at y = 58.2, clear of each other.

The capacitor generator leaves a ``cap_cmim`` smaller than 1.6 um without its Vmim. The script
paints the contact layer over the whole plate of that cell, which gives one Vmim.

Cu1 array
---------

Each half has its own Cu1 array centred 11 um from the tile's middle at y = 71.6. Its four units
(``cap_cmim`` 2.4 um by 2.4 um) form a 2 x 2 core at 5.2 um pitch, which leaves room for the gate's
exit in the middle. The units are taken in the order inner lower, outer upper, outer lower, inner
upper, and in slice s the first s of them belong to the A net and the others to the B net.

=====  ======================================  ======================================
Slice  A net (``BPsA``, ``BNsA``)              B net (``BPsB``, ``BNsB``)
=====  ======================================  ======================================
0      none                                    all four
1      inner lower                             outer upper, outer lower, inner upper
2      inner lower, outer upper                outer lower, inner upper
3      inner lower, outer upper, outer lower   inner upper
4      all four                                none
=====  ======================================  ======================================

In phi2 the A net is switched to VREFP on the P side and to VREFN on the N side, and the B net to
the other reference.

The four top plates are joined as an H on TopMetal1 and leave through a Metal5 island in the middle
of the core onto the gate's Metal4 riser. The bottom plates leave on Metal4, the lower units from
their sides and the upper units from their upper edges, and run up to the two bottom-plate buses on
Metal3 above the array (A net at y = 81.4, B net at y = 80.6).

Twelve dummy units on VSSA form a ring around the core. The ring stands 2 um clear of the core
(bottom plate to bottom plate), because every dummy plate beside a bottom plate adds to the input
capacitance. The dummies' bottom plates are joined on Metal5 and
their top plates on TopMetal1 along the ring's outer edge only, so that the gate net faces no more
VSSA metal than the dummies' own plates. A Metal4 drop 20.7 um from the tile's middle ties each ring
to the VSSA line under the amplifiers. Neighbouring rings stand about 2 um apart.

Switches
--------

Each bottom-plate net has one reference switch and one input switch. Each is one ``sg13_lv_nmos``
device (L 0.13 um) with as many fingers as the net has units, as in the schematic.

==============  =====  ===============  ============
Switch          Gate   Source           Finger width
==============  =====  ===============  ============
reference       PHI2   VREFP            2.5 um
reference       PHI2   VREFN            0.5 um
input           PHI1   VINP or VINN     1 um
==============  =====  ===============  ============

The switches stand on a shared p-tap strip at y = 82.45 without guard rings, which would load the
bottom plates. From 1.2 um off the tile's middle outward, each half holds the A net's reference
switch, a 0.5 um gap, its input switch and a 1.5 um gap, then the B net's pair in the same order.
The wider gap after each input switch keeps every input riser away from the next clock riser. A net
without units (A in slice 0, B in slice 4) has no switches. The source regions are strapped on
Metal2 above the device and rise on Metal3 to their bus. The drain regions drop on Metal2 to the
bottom-plate bus below. The gate leaves from the end of its upper contact row and rises on Metal3
to its clock bus.

Buses
-----

=========  ======  =============================  ====================
y (um)     Layer   Net                            Extent
=========  ======  =============================  ====================
97.0       Metal4  VREFP                          its own risers
95.8       Metal4  VREFN                          its own risers
94.6       Metal4  PHI2                           its own risers
93.4       Metal4  PHI1                           its own risers
90.6       Metal4  VINN                           its own risers
89.1       Metal4  VSSA                           full width
87.6       Metal4  VINP                           its own risers
82.45      Metal1  VSSA (switch tap strip)        full width
81.4       Metal3  A bottom-plate nets            each net's reach
80.6       Metal3  B bottom-plate nets            each net's reach
39.805     Metal3  VBN                            full width
38.5       Metal3  PHI1E1B                        full width
37.49      Metal3  VDDA                           full width
35.4       Metal1  VSSA                           full width
34.0       Metal3  ON1, ON3                       each net's reach
33.0       Metal3  ON0, ON2, ON4                  each net's reach
32.0       Metal3  OP1, OP3                       each net's reach
31.0       Metal3  OP0, OP2, OP4                  each net's reach
30.0       Metal3  VSSA                           full width
=========  ======  =============================  ====================

The input buses run lowest, 3 um apart and 2.8 um below the clocks, with a VSSA line midway between
them. The inputs are driven in antiphase, and a coupling between them would count twice in the input
capacitance. Each source and clock bus spans only its own risers. Each output bus spans its Cu2
tracks and its amplifier drop, and even and odd slices alternate levels, so neighbouring slices of
one side never share a level.

Cu2 array
---------

The Cu2 array holds 40 columns at 4.9 um pitch (x = 14.45 to 205.55) by 7 rows at 3.8 um pitch of
``cap_cmim`` units 1.6 um by 1.6 um. Rows 0 and 6 and the two end columns are dummies on VSSA.

===========  ==========================================
Columns      Content
===========  ==========================================
0, 39        dummies
1, 2         loads of ``OP0``
3, 4         loads of ``ON0``
3 + 2k       ``SPk`` (k = 1 to 15)
4 + 2k       ``SNk`` (k = 1 to 15)
35, 36       loads of ``OP4``
37, 38       loads of ``ON4``
===========  ==========================================

Each second-stage input k has a column of four units in rows 1 to 4, with ``SPk`` left of ``SNk``.
The column's top-plate strap on TopMetal1 carries the port. Row 5 is a dummy whose plates are
joined to row 6. The units follow the slice pattern below (bottom row first), where s = floor(k/4)
and j = k mod 4, and a unit of slice s sits on ``OPs`` in a P column and on ``ONs`` in an N column.

=  ================
j  Rows 1 to 4
=  ================
0  s, s, s, s
1  s, s+1, s, s
2  s, s+1, s+1, s
3  s+1, s+1, s, s+1
=  ================

Each unit's bottom plate reaches its bus through a via stack and a Metal2 track 1.2 um from the
column's centre, slice s on the left and slice s+1 on the right.

The end slices drive ten load units each, so that slices 0 and 4 see the sixteen units of the middle
slices. Each load takes two columns of five units (rows 1 to 5) at the array's ends. Their bottom
plates sit on the column's VSSA Metal5, and their top plates are strapped on TopMetal1 up past row 6
to a Metal5 island, from which a Metal4 riser reaches the output's level.

The dummy rows are joined on Metal5 and on TopMetal1 along the array. The TopMetal1 of row 6 runs
from column 5 to column 34 only, clear of the load straps. Fifteen Metal4 drops tie row 6 to the
VSSA level at y = 30.

Supplies
--------

A Metal2 spine at the left edge (x = 0.2 to 0.6) joins the VSSA level at y = 30, the Metal1 VSSA
line under the amplifiers and the switch tap strip, and continues up to the Metal4 VSSA line between
the input buses. It carries the VSSA port. VDDA reaches the loads and the n-taps of the offset
switches from its Metal3 line.

Ports
-----

========================  =========  ===================================================
Port                      Layer      Place
========================  =========  ===================================================
VINP, VINN                Metal4     left end of their buses, y = 87.6 and 90.6
PHI1, PHI2, VREFN, VREFP  Metal4     left end of their buses, y = 93.4 to 97.0
VDDA, PHI1E1B, VBN        Metal3     left edge, y = 37.49, 38.5 and 39.805
VSSA                      Metal2     spine at the left edge, y = 49 to 50
SP1 to SP15, SN1 to SN15  TopMetal1  column straps of the Cu2 array, rows 2 and 3
========================  =========  ===================================================

Rebuilding
----------

``make layout`` runs the script with the kit's magicrc in ``build/layout`` and writes
``build/layout/leoci_frontend.gds``. ``layout/extblock.py`` then adds EXTBlock (111/0) over the ten
rppd resistors, because Magic leaves that layer out of its GDS.
``signoff run signoff/frontend.toml`` checks the cell, and
``signoff extract signoff/frontend.toml`` writes the extracted netlist to
``build/extracted/leoci_frontend.spice``, whose wiring per net is listed by
``python3 layout/wiring.py build/extracted/leoci_frontend.spice``. The picture above is redrawn with
``$PYTHON_EXE layout/frontend_png.py build/layout/leoci_frontend.gds doc/frontend_layout.png``.

Results
-------

Every figure below comes from ``signoff run signoff/frontend.toml`` on 2026-12-20 on the extracted
layout of this script, which gave SIGNOFF PASS.

====================================================  ================================================
Check                                                 Result
====================================================  ================================================
DRC, kit KLayout deck                                 no violation (density and antenna rules not run)
LVS, Magic and netgen                                 277 devices and 40 ports match
Extraction                                            capacitance only, 754.6 fF of wiring in all
Layout fault (switch drain drops short of their bus)  caught by LVS
====================================================  ================================================

The input capacitance comes from bench ``frontend_cin``, which runs the extracted core alone, held
in phi1 with its own bias generator. The references and both inputs are driven through 50 Ohm, the
inputs in antiphase, and the second-stage inputs are held at 0.8 V through 2 kOhm. The larger of the
two sides is reported.

=========  ==========================  ======
Corner     Input capacitance per side  Limit
=========  ==========================  ======
typical    317.4 fF                    350 fF
slow_cold  334.2 fF                    350 fF
fast_hot   300.5 fF                    350 fF
=========  ==========================  ======

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The totals below are read by ``layout/wiring.py`` from the netlist that the same run extracted.
Each total counts every coupling of the net in full.

============================  ==================================
Nets                          Wiring
============================  ==================================
GP0 to GP4                    9.74 to 9.77 fF
GN0 to GN4                    9.79 to 9.82 fF
OP0 to OP4                    30.10, 37.73, 37.99, 37.72, 30.52 fF
ON0 to ON4                    29.97, 37.40, 37.84, 37.42, 29.73 fF
SP1 to SP15                   2.55 to 2.57 fF
SN1 to SN15                   2.55 to 2.57 fF
============================  ==================================

=============================  ========================================================  =======
Figure                         Meaning                                                   Value
=============================  ========================================================  =======
``gate_max_ff``                largest slice-input wiring                                9.82 fF
``gate_pn_max_ff``             largest difference between ``GPs`` and ``GNs``            0.05 fF
``gate_slice_spread_ff``       spread over the ten slice inputs                          0.08 fF
``interpolation_max_ff``       largest second-stage input wiring                         2.57 fF
``interpolation_pn_max_ff``    largest difference between ``SPk`` and ``SNk``            0.01 fF
``interpolation_spread_ff``    spread over the thirty second-stage inputs                0.02 fF
``gp0_other_ff`` and the rest  largest coupling of a slice input to another slice's net  0.00 fF
=============================  ========================================================  =======

The couplings of ``GP1`` below are read from the ``Cw`` elements of the same netlist. The other P
inputs differ only in how the 2.12 fF to their own bottom plates divides between the A and B nets.

==============================  =============
Net                             Coupling
==============================  =============
VSSA                            5.69 fF
BP1B, BP1A (own bottom plates)  1.59, 0.53 fF
ON1 (inverting output)          0.85 fF
OP1                             0.52 fF
tail of amplifier 1             0.38 fF
GN1                             0.10 fF
VDDA, PHI1E1B                   0.05, 0.04 fF
==============================  =============

The N inputs mirror this, with 0.83 fF to ``OPs`` and 0.53 fF to ``ONs``. Each input therefore
couples about 0.3 fF more to its inverting output than to its non-inverting one, and the 1.45 um
neutralization capacitors are sized to cancel this as well as the pair's own Cgd.

The slice inputs carry 9.7 to 9.8 fF of wiring against the 6 fF aimed at for this core, so that aim
is not met. About 5.7 fF of it is coupling to VSSA and 2.1 fF to the slice's own bottom plates,
which is in parallel with the Cu1 units. The P and N inputs of a slice agree within 0.05 fF, the
slices within 0.08 fF, and ``SPk`` and ``SNk`` agree within 0.01 fF. No slice input has a
coupling element to a net of another slice.

Converter figures
~~~~~~~~~~~~~~~~~

The converter's benches run the extracted core with the other blocks as schematics
(``signoff sim signoff/leoci.toml BENCH``, 2026-12-20, on this layout).

============================================================  ==========  ==========  ==========
Figure                                                        typical     slow_cold   fast_hot
============================================================  ==========  ==========  ==========
k1, slice 2 at the strobe (bench ``stability``)               0.626       0.655       0.593
gain at the strobe, comparator 8 (bench ``stability``)        2.15        2.19        2.19
input capacitance per side, converter (bench ``input_cap``)   317.4 fF    334.2 fF    300.5 fF
============================================================  ==========  ==========  ==========

Without mismatch at typical (bench ``agreement``) the trip points before the latch of comparators 1
to 15 lie at -1.43, +0.84, +0.60, -1.19, -1.76, -0.04, +0.33, -0.28, -0.96, +0.66, +0.92, +0.22,
-1.44, -0.19 and +0.87 mV from their levels, within 1.76 mV, and the chain gains in place are 2.02 to
2.15. The first drawn core had +4.5 to +7.4 mV at comparators 1 to 7.
