Front-end layout
================

The drawn core is ``leoci_frontend``: the five front-end slices with their input and reference
switches, the two common-centroid capacitor arrays and the five ``leoci_fe_amp`` amplifiers. It is
drawn by one Magic script from the kit's device generators (``sg13_lv_nmos``, ``sg13_lv_pmos``,
``cap_cmim`` and ``rppd``), with every wire an explicit straight track. The cell measures
161.8 um by 157.4 um (25451 um²). Its schematic is the one the converter simulates, without the
estimated wire loads, which the extraction now replaces.

.. image:: frontend_layout.png
   :width: 60%

The picture is drawn from the GDS that ``make layout`` writes, the one checked in the run under
Results.

Floorplan
---------

From the bottom edge upward the cell contains:

1. the Cu2 array, whose top-plate straps end at the bottom edge as the ports ``SP1`` to ``SP15``
   and ``SN1`` to ``SN15``;
2. the slice-output buses (``OP0`` to ``ON4`` and ``VSSA``) on Metal3, in eight levels described
   below;
3. the amplifier row, five amplifiers at 23 um pitch, each ordered R1, M4, M1, M3, M2, M5, R2 with
   its neutralization capacitors above the PMOS offset switches, and a TopMetal1 shield on VSSA
   between neighbouring amplifiers;
4. the top-plate buses, nested on Metal5 so that no strap crosses another group's bus, with a VSSA
   shield between the buses of neighbouring slices and the gate drops on Metal4;
5. the Cu1 array, whose top plates are joined on TopMetal2;
6. the bottom-plate buses on Metal3, the N side below the P side with a 3.6 um gap between them;
7. the 32 switches, single-finger NMOS standing on one substrate tap strip;
8. the input, clock and reference buses on Metal4.

A VSSA spine on Metal2 left of the amplifier row joins the switch tap strip, the amplifier tap strip
and the Cu2 ground bus. The Cu1 array reaches 9.3 um further left than the spine. The substrate is
tied to VSSA only.

In each amplifier the Metal4 riser from an output to its neutralization capacitor runs up beside the
riser of the gate it neutralizes, and on the N side also 1.8 um down past the ``outp`` track. This
adds as much coupling from each gate to its own non-inverting output as the offset switch and the
pair's drain wiring add to the inverting one, so that the wiring does not upset the neutralization.

Cu1 array
---------

The 40 Cu1 units (``cap_cmim`` 2.4 um by 2.4 um) form two active rows of 20 columns. Each group of
four units (one side of one slice) holds two columns placed symmetrically about the array's middle,
so that every group shares the same centroid. A row of shorted dummy units runs below and above the
active rows, and a column of dummy units tied to VSSA closes each side. The lower dummy of each
column is shorted on the column's own top-plate net and carries its exit tab. The upper dummies are
shorted on VSSA and tied to the side columns by a Metal5 line, so the TopMetal2 strap that joins a
column's top plates covers the lower dummy and the two active units only.

=======  =========  =========  =========
Columns  Top plate  Upper row  Lower row
=======  =========  =========  =========
1, 20    GP0        BP0B       BP0B
2, 19    GN0        BN0B       BN0B
3        GN1        BN1B       BN1A
18       GN1        BN1B       BN1B
4        GP1        BP1B       BP1A
17       GP1        BP1B       BP1B
5        GP3        BP3A       BP3A
16       GP3        BP3A       BP3B
6        GN3        BN3A       BN3A
15       GN3        BN3A       BN3B
7, 14    GN4        BN4A       BN4A
8, 13    GP4        BP4A       BP4A
9        GP2        BP2B       BP2A
12       GP2        BP2A       BP2B
10       GN2        BN2B       BN2A
11       GN2        BN2A       BN2B
=======  =========  =========  =========

The two sides of each slice stand next to each other, and neighbouring groups of one side are at
most two slices apart. The middle slice is innermost, because both of its bottom-plate nets span the
whole group. Columns are 5.0 um apart, 6.2 um where a P group meets an N group or a side column, and
8.0 um where the groups of two slices meet. The 6.2 um gap is needed because the inputs are driven
in antiphase and a coupling between the two sides counts twice in the input capacitance. The dummy
rows stand 2.6 um off the active rows.

The top plates are the highest-impedance nodes of the converter, and in phi2 the gates of another
slice swing by up to k1 times 400 mV. A gate that couples to one gate of another slice and not
equally to its partner therefore takes a differential error that depends on the input, which the
offset storage cannot remove. Each of the eight gaps between two slices' columns holds a VSSA
fence, a TopMetal2 strip 2.0 um wide (at the 2.0 um minimum spacing from both straps) over a
TopMetal1 strip 1.9 um wide. The fence runs from below the lower dummies to the upper dummy line,
where it is tied to VSSA. Below the array it continues as a Metal5 leg between the two straps, down
past the lower dummy plates to a Metal5 shield that runs midway between the two slices' buses.
Where a gate drop falls in the same gap (``GP4``), the leg steps 1 um aside to keep off it.

Each column's top plate leaves the lower dummy on a 0.2 um Metal5 strap down to its group's bus.
The buses are 0.2 um wide and nested 3.0 um apart within a slice and 5.0 um apart between slices,
the outermost group's bus 14 um above the middle of the amplifier row, so that the straps stay
short. A gate drop on Metal4 falls straight from the bus onto its pair gate where the bus spans
the gate (``GP0`` to ``GP3``, ``GN0`` and ``GN1``). The other four (``GN2``,
``GN3``, ``GP4``, ``GN4``) leave the end of the bus on Metal3, drop midway between two columns and
step across to the gate on Metal3 12.2 um above the amplifier row, so that no drop runs under
another group's strap.

Cu2 array
---------

The 160 Cu2 units (``cap_cmim`` 1.6 um by 1.6 um) form 38 columns of six rows at 3.8 um pitch in
both directions. The pitch is wider than the kit's plates need because neighbouring bottom plates of
two slices couple strongly at 3.3 um. The 30 signal columns hold four interpolation units each
between two shorted dummy rows. Counting columns from 0 at the left edge, ``SPk`` is column 1 + k
and ``SNk`` the mirrored column 36 - k, so each pair of second-stage inputs shares its centroid.
Within a column the units follow the slice pattern below (bottom row first), where s = floor(k/4)
and j = k mod 4.

=  ================
j  Rows 1 to 4
=  ================
0  s, s, s, s
1  s, s+1, s, s
2  s, s+1, s+1, s
3  s+1, s+1, s, s+1
=  ================

The end-slice dummy loads take two columns each, five units a column with the bottom plate on
VSSA. Each stands beside its own slice's columns: ``OP0`` in columns 0 and 1, ``ON0`` in 36 and 37,
where they form the array's side dummies, and ``OP4`` in 17 and 18 and ``ON4`` in 19 and 20 in the
middle. Columns 19 to 37 are shifted 1.7 um to the right, because the two middle load columns carry
the two outputs of slice 4.

The bottom plates of a column reach their buses on Metal2 tracks 1.2 um either side of the column's
centre. The two tracks swap sides from column to column, so that a track faces a track of its own
net in the next column. Above the array each output meets its columns on a local level, even
slices on level 1 and odd slices on level 2. An output whose amplifier drop lies beyond the reach of
its local bus continues on a feed level of its own, joined to the local bus by a Metal4 jog just
past its end. Levels 0 to 2 are 2.0 um apart and the feed levels 2.4 um, counting upward from the
array.

=====  ==================================
Level  Nets
=====  ==================================
0      VSSA
1      OP0, OP2, OP4, ON0, ON2, ON4
2      OP1, OP3, ON1, ON3
3      ON2 feed
4      ON0 feed
5      OP2 and OP4 feeds
6      OP3 and ON4 feeds
7      ON1 feed
=====  ==================================

``OP0``, ``OP1`` and ``ON3`` reach their amplifiers on their local level. The array starts 5.6 um
from the cell origin, which keeps each of these drops at least 0.8 um from the Metal2 tracks that
reach its level.

Ports
-----

========================  =========  ==============================================================
Port                      Layer      Place
========================  =========  ==============================================================
VINP, VINN                Metal4     one shared track above the switches, P half left, N half right
PHI1, PHI2, VREFN, VREFP  Metal4     tracks above the switches
PHI1E1B, VBN, VDDA        Metal3     left end of the amplifier row
VSSA                      Metal2     spine left of the amplifier row
SP1 to SP15, SN1 to SN15  TopMetal1  bottom edge
========================  =========  ==============================================================

Rebuilding
----------

``make layout`` runs the Magic script with the kit's magicrc in ``build/layout`` and writes
``build/layout/leoci_frontend.gds``. A KLayout step then adds EXTBlock (111/0) over the ten rppd
bodies, because Magic leaves that layer out of its GDS. ``signoff run signoff/frontend.toml`` checks
the result, and ``signoff extract signoff/frontend.toml`` writes the extracted netlist in seconds.
The picture above is redrawn with
``$PYTHON_EXE layout/frontend_png.py build/layout/leoci_frontend.gds doc/frontend_layout.png``.

Results
-------

All figures come from ``signoff run signoff/frontend.toml --out build/work/layout3/final -j 2`` on
the extracted layout, which passed every check.

====================================================  ================================================
Check                                                 Result
====================================================  ================================================
DRC, kit KLayout deck                                 no violation (density and antenna rules not run)
LVS, Magic and netgen                                 191 devices, 81 nets and 40 ports match uniquely
Extraction                                            capacitance only, 860 fF of wiring in all
Layout fault (drain drops stop short of their buses)  caught by LVS
====================================================  ================================================

The input-capacitance row runs the extracted core alone, held in phi1 with its own bias generator,
the second-stage inputs held at 0.8 V through 2 kOhm, and both inputs driven in antiphase through
50 Ohm.

=========  ==========================  ======
Corner     Input capacitance per side  Limit
=========  ==========================  ======
typical    325.6 fF                    350 fF
slow_cold  343.0 fF                    350 fF
fast_hot   308.3 fF                    350 fF
=========  ==========================  ======

The schematic without wire loads gives 252.7 fF at typical and 269.4 fF at slow_cold, so the layout
adds about 73 fF per side. The slice shields added 5.7 fF of it, mostly because the slice gaps
widen the Cu1 array by 24 um and so lengthen the bottom-plate buses of the outer groups. The
converter's ``input_cap`` bench has not been rerun on this core.

Wiring capacitance
------------------

Totals per net from the extracted layout of the same run, every coupling included.

===================================  ===============================
Net                                  Wiring
===================================  ===============================
VINP, VINN                           11.0 fF, 11.0 fF
bottom plates, P side                5.8 to 19.7 fF (BP0B, BP1B largest)
bottom plates, N side                6.2 to 22.0 fF (BN0B largest)
slice inputs GP0 to GP4              24.4, 22.6, 18.0, 21.7, 21.1 fF
slice inputs GN0 to GN4              24.7, 23.6, 15.1, 20.9, 21.8 fF
slice outputs OP0 to OP4             31.3, 34.4, 34.5, 35.3, 33.2 fF
slice outputs ON0 to ON4             38.3, 39.0, 36.2, 34.4, 31.4 fF
VBN                                  15.2 fF
second-stage inputs (SP1, SP8, SN1)  6.3, 6.3, 6.3 fF
===================================  ===============================

=================================================  ============
Coupling                                           Value
=================================================  ============
slice input to any net of another slice            0.07 fF at most
slice input to its own inverting output            1.59 to 1.64 fF
slice input to its own non-inverting output        1.57 to 1.67 fF
two inputs of one slice                            2.1 to 4.8 fF
outputs of neighbouring slices of one side         3.3 to 3.8 fF
two outputs of one slice                           2.2 to 3.4 fF
outputs of slices two or more steps apart          0.9 fF at most
=================================================  ============

The largest coupling from each slice input to any net of another slice (gates, outputs and bottom
plates) is listed below for this core and for the core before the slice shields, both extracted.
The earlier figures come from ``signoff extract`` on the GDS that the run
``signoff run signoff/frontend.toml --out build/work/layout2/final -j 2`` checked.

=====  ========================  ========================
Net    Before the shields        With the shields
=====  ========================  ========================
GP0    0.10 fF (``GN4``)         0.07 fF (``GN2``)
GN0    4.56 fF (``GN1``)         0.05 fF (``GN2``)
GP1    3.99 fF (``GP3``)         0.06 fF (``GP4``)
GN1    4.56 fF (``GN0``)         0.07 fF (``GN4``)
GP2    2.84 fF (``GP4``)         0.05 fF (``GP0``)
GN2    0.14 fF (``GP3``)         0.07 fF (``GP0``)
GP3    3.99 fF (``GP1``)         0.05 fF (``GP0``)
GN3    3.46 fF (``GN4``)         0.05 fF (``GP0``)
GP4    2.84 fF (``GP2``)         0.06 fF (``GP0``)
GN4    3.46 fF (``GN3``)         0.07 fF (``GN1``)
=====  ========================  ========================

Before the shields each slice input coupled 0.3 fF (P side) to 0.5 fF (N side) more to its own
inverting output than to its non-inverting one. With the longer output risers the two differ by
0.03 fF at most.

The P-side input nets (``VINP`` and the P bottom plates) carry 68 fF that is not in phase with them,
43 fF of it to VSSA.

Design failures
---------------

Input capacitance over the limit on the first extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extracted core gave 402 fF per side at typical. The P and N bottom-plate buses and the
input buses ran at minimum pitch, and because the inputs are driven in antiphase every coupling
between the two sides counted twice. The input buses spanned the whole switch row at 0.4 um gaps,
the switches sat far from their buses, and each switch's tap ring and long drain drop added to its
bottom plate.

Fix: the two sides are kept apart in the bottom-plate buses, between opposite Cu1 columns and in the
input buses, which now share one low track with the P half on the left. The switches sit in the
free slots of their own side nearest their buses, bottom-aligned on one tap strip without rings.
The bottom-plate tracks and buses narrowed to 0.2 um where they cross, and the top plates are
joined on TopMetal2, whose fringe onto the bottom plates is weaker. The figure fell to 319 fF at
typical.

Slice inputs coupled across the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first extraction the slice inputs carried 22 to 48 fF of wiring, and the inputs of slices 0
and 4 coupled by 13.7 fF. The group order put distant slices side by side, the top-plate buses and
straps ran on TopMetal1, and the gate feeds ran 1 um apart.

Fix: the groups were reordered as in the table above, the top-plate buses and the straps below the
array moved to Metal5, and the gate feeds were spread to 3.4 um and 2 um. The slice inputs then
carried 18 to 30 fF, and no two slices more than two steps apart coupled by more than 0.25 fF.

Implant errors at the gates of generated devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a guard ring and no lower gate contact, the MOS generator brings the ring's implant within
0.30 um of the gate (pSD.i at the PMOS, pSD.j at the NMOS).

Fix: both gate contacts are kept, and the unused lower one is widened to the minimum Metal2 area.

Metal2 spacing in the 0.5 um switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a 0.5 um finger the generator's drain and source vias reach within 0.12 um of the gate contact
(M2.b).

Fix: every switch is drawn without the generator's drain and source vias and gets its own via at
mid-finger, 0.22 um from the gate contact.

Neutralization capacitors without a contact
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capacitor generator leaves out the Vmim of a 1.2 um cap_cmim, so the top plate of the
neutralization capacitors was open.

Fix: the script paints the contact layer over the whole 1.2 um plate of that cell, which gives one
Vmim.

Floating dummy columns
~~~~~~~~~~~~~~~~~~~~~~

With the side dummy columns of Cu1 left floating, the operating point of the input-capacitance
bench was reached only by ngspice's transient fallback.

Fix: the side columns are tied to the switch tap strip.

Slice inputs and outputs far above the wire-load estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core that first passed sign-off put 17.7 to 30.1 fF of wiring on the slice inputs (3 fF
estimated) and 43.2 to 51.5 fF on the slice outputs (8 fF estimated). Neighbouring outputs of one side
coupled by 8.5 to 11.4 fF, ``ON0`` and ``OP4`` by 7.8 fF, and neighbouring input groups by 5.7 to
7.3 fF. Most of the output coupling was inside the Cu2 array, where the two Metal4 tracks of a
column ran 1.1 um apart under each other's plates and the plates stood 0.5 um apart. The output
buses sat on one level each, so the N-side tracks climbed past all five P buses, and the end-slice
loads of slices 0 and 4 stood side by side at both edges. On the input side the TopMetal2 straps of
neighbouring columns ran beside each other over all four rows, and the gate feeds took long detours
to a common crossing point.

Fix: the Cu2 pitch went to 3.8 um, the tracks to Metal2 with alternating sides, the buses to the
levels above, and the loads beside their own slices. The Cu1 upper dummies went to VSSA, which
shortens the straps, the columns went to 5.0 um, the top-plate buses were narrowed and packed
closer, and the gate drops fall straight onto their gates.

Errors in the first rerouted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stacked via at the end of a top-plate bus left a 0.3 um square of Metal4 (M4.d), a jog that
ended on its own gate left a square of Metal3 (M3.d), and the ``OP0`` drop landed 0.25 um from a
Metal2 track of its own net (M2.b, V2.b).

Fix: the Metal4 pad is 0.5 um long, a drop that lands on its gate skips the lower jog, and the Cu2
origin moved to 5.6 um.

Wider amplifier tracks
~~~~~~~~~~~~~~~~~~~~~~

Spreading the amplifier's local Metal3 tracks from 0.6 um to 0.8 um pitch, to cut the 2.4 to 3.4 fF
between each output and the tail, split an output net in LVS next to a PMOS offset switch. The
0.6 um pitch was kept.

Slice inputs coupled to other slices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the converter's stability bench on the extracted core, the front-end gain from the input to the
slice-2 gates (k1) was 0.31 against 0.66 on the schematic. Neighbouring groups of two slices coupled
their top plates by 2.8 to 4.6 fF, one side to the same side, through the TopMetal2 straps 3 um
apart, the lower dummy plates 1.4 um apart and the nested buses. In phi2 each of these couplings put
a share of another slice's differential swing on one gate only. Each slice input also coupled 0.3
to 0.5 fF more to its own inverting output than to its non-inverting one, which the amplifier gain
multiplies.

Fix: the slice gaps went to 8.0 um with a VSSA fence on TopMetal2 and TopMetal1, continued on
Metal5 between the straps and the buses, and a TopMetal1 shield went between neighbouring
amplifiers. The buses and straps narrowed to 0.2 um and the output risers of the neutralization
capacitors were lengthened. No slice input couples to a net of another slice by more than 0.07 fF.

Shield tie without enclosure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fence ended its TopMetal1 pad 0.29 um past the lower TopVia1 (TV1.d, 0.42 um).

Fix: the TopMetal1 strip reaches 0.49 um past the via.

Open items
----------

The slice inputs carry 15.1 to 24.7 fF of wiring against 3 fF in the schematic's estimate, 1.2 to
3.4 fF more than before the slice shields. The couplings to other slices, 2.8 to 4.6 fF before, now
go to VSSA through the fences, and the 24 um wider array lengthens the outer groups' buses. Of each
input's wiring, about 5 fF is at the amplifier and 6.5 to 13.8 fF goes to VSSA. A further cut could
come from tying the lower dummy row to VSSA, which would need a new strap exit below the dummies.
The slice outputs carry 31.3 to 39.0 fF against 8 fF, of which 11 to 18 fF is to VSSA (Metal2 tracks
and feeds), about 6 fF to the Cu2 top plates and 2.4 to 3.4 fF to the amplifier's tail. Neighbouring
outputs of one side still couple by 3.3 to 3.8 fF. The input-capacitance margin at slow_cold is 7.0
fF. The converter's linearity, wake-up and stability benches have not been run on this core, so k1
on the extracted layout is not known yet.
