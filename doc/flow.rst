Encoder layout flow
===================

The encoder (``leoci_encoder``) is laid out by the stock OpenROAD-flow-scripts flow of the
``ihp-sg13g2`` platform on the kit's ``sg13g2_stdcell`` library. It holds 19 registers, 15 that
capture ``t`` and 4 that hold ``d``, all on the falling edge of ``clk``, and the gates of the bubble
correction, the one-of-N decoder and the Gray ROM between them. ``flow/run.sh`` runs the flow from
synthesis to a routed and filled GDS, times the final netlist with OpenSTA at a slow and a fast
corner, and prints the figures listed under Results.

============================== ===============================================================
File                           Contents
============================== ===============================================================
``flow/run.sh``                runs the flow and the timing, checks every output, prints figures
``flow/config.mk``             design configuration read by the flow's Makefile
``flow/leoci_encoder.sdc``     constraints, read by the flow and by the final timing
``flow/sta.tcl``               timing of the final netlist at one corner
``flow/make_tracks.tcl``       routing tracks on the cells' grid
``flow/fastroute.tcl``         layer adjustment and routing layers for global routing
``flow/fillers.tcl``           filler placement ahead of detailed routing
============================== ===============================================================

Floorplan
---------

The core is sized for 35% utilization with an aspect ratio of 1, which gives a core of about
65 um by 65 um (17 rows) and a die of 101.7 um by 101.7 um. The platform's core margin of 17.5 um
holds the VDD and VSS ring on TopMetal1 and TopMetal2, and the Metal1 rails of the rows reach the
ring through via stacks in the margin. The flow's pin placer puts the ports on the top and bottom
edges on Metal2, away from those stacks. Signals are routed on Metal2 to Metal5. After detailed
routing the flow adds metal density fill.

The settings that depart from the platform's defaults are these.

======================== ========================================= ===================================================
Setting                  Value                                     Reason
======================== ========================================= ===================================================
``SYNTH_HDL_FRONTEND``   ``slang``                                 the RTL is SystemVerilog
``LIB_FILES``            slow Liberty                              synthesis maps against the corner that limits setup
``CORNERS``              ``slow fast``                             repair sees both corners at once
``CTS_CLUSTER_SIZE``     8                                         the Liberty fanout limit of 8 binds clock nets too
``CTS_BUF_DISTANCE``     100 um                                    keeps the root within the same limit
``MAKE_TRACKS``          pitch 0.48 um in x and 0.42 um in y on    the platform's tracks miss the sites (0.48 um wide)
                         Metal1 to Metal5                          and rows (3.78 um, nine tracks of 0.42 um)
``PLACE_PINS_ARGS``      left and right edges excluded             a pin beside a rail's via stack kept a spacing
                                                                   violation open for 19 router iterations
``FASTROUTE_TCL``        layer adjustment 0.3                      the platform uses 0.05
``FILL_CELLS``           ``sg13g2_fill_1`` to ``sg13g2_fill_8``    no decap cells
``PRE_DETAIL_ROUTE_TCL`` filler placement                          the router then routes around the fillers
``HOLD_SLACK_MARGIN``    0.1 ns                                    covers the 5% derate of the final timing
``USE_FILL``             1                                         metal density fill in the final layout
======================== ========================================= ===================================================

Constraints
-----------

One clock, ``clk``, with a period of 2.8 ns, serves both the 250 MS/s rate and the 350 MS/s
stretch (2.86 ns). Every port is timed against the falling edge of ``clk`` at its pin.

========== ============================================ ===================================
Port       Timing                                       Drive or load
========== ============================================ ===================================
``clk``    period 2.8 ns                                transition 0.06 ns
``t``      input delay max 1.8 ns, min 0.5 ns           transition 0.1 to 0.3 ns
``rst_n``  max delay 2.8 ns to the registers, no hold   transition 0.3 ns
``d``      output delay max 1.4 ns, min -0.2 ns         load 10 fF
========== ============================================ ===================================

Thermometer inputs. Each bit of ``t`` is stable from 1.0 ns before to 0.5 ns after the falling
edge that captures it, so its input delay is the period less 1.0 ns at most and 0.5 ns at least.
The latch strobe and CLKD both come from the clock generator, so the window is taken at the
``clk`` pin. The insertion delay of the encoder's clock tree then counts against hold, as it does
in the converter. A small NAND of the latch's hold drives each bit through the row's wiring.

Clock. CLKD is driven by an inverter sized for 60 ps edges (Clock generator, section Sizes).

Reset. ``rst_n`` has no known phase to ``clk``, so one register may leave reset a cycle after
another. This delays only the first code, because every register is loaded afresh in each cycle.
The path from the pin to every register is bounded to one period with ``set_max_delay
-ignore_clock_latency`` and its hold and removal checks are dropped. An input delay of zero gives
the bound its start.

Code outputs. The system's registers take ``d`` one period after the edge that launches it. Half
the period is left to them for wiring, setup and clock skew, and ``d`` must hold 0.2 ns past the
edge for their hold time. The load stands for their inputs (5 fF in the converter testbench) and
as much wire.

Corners and timing
------------------

The flow repairs at both corners in one session. The final timing loads one corner at a time.

======= ==================================== ======= ====== ===========
Corner  Liberty                              Process Supply Temperature
======= ==================================== ======= ====== ===========
slow    ``sg13g2_stdcell_slow_1p08V_125C``   ss      1.08 V 125 C
fast    ``sg13g2_stdcell_fast_1p32V_m40C``   ff      1.32 V -40 C
======= ==================================== ======= ====== ===========

Both lie outside the converter's own corners (1.14 to 1.26 V, -20 to 85 C), so the logic is timed
at wider extremes than the transistors. The Liberty files are the kit's, not the platform's
copies.

At each corner OpenSTA reads the final netlist (``6_final.v``), the constraints and the flow's
extraction of the routed layout (``6_final.spef``), propagates the clock and applies a derate of
0.95 early and 1.05 late to cell and net delays. Recovery and removal checks are enabled. The
flow's extraction rules for this kit are nominal only, so both corners use the same parasitics and
the derate is the only margin on the wires.

The script fails when a flow step fails, when an output file is missing, when OpenSTA reports any
error or warning, and when a figure is missing or not a number. A clean ``check_setup`` prints
nothing, so an unconstrained endpoint, a port without a delay or an unclocked register fails the
run too.

Running
-------

``flow/run.sh`` runs from the project root, or from any directory when called by its path or with
``ROOT`` set to the project root. It needs ``FLOW_HOME``, ``PDK_ROOT``, Yosys, OpenROAD, OpenSTA
and KLayout. It clears ``build/flow`` and writes everything there: the flow's ``results``,
``logs``, ``reports`` and ``objects`` (``WORK_HOME``), ``make.log``, and the timing reports
``sta/slow.log`` and ``sta/fast.log``. The flow runs with two threads.

Sign-off runs the script as the command bench ``flow``, with ``no_corners`` because the script
times its own corners. ``worst_slack_ns`` and ``route_violations`` are the figures of the rows
``logic_slack`` and ``logic_route``.

Results
-------

Run of ``flow/run.sh`` from the project root, 2026-12-20.

=================================== ========= ===============================================
Figure                              Value     Meaning
=================================== ========= ===============================================
``cells``                           128       standard cells, fillers excluded
``cell_area_um2``                   1843.43   their area, 43% of the core
``setup_slack_slow_ns``             0.5650    worst setup or recovery slack, slow
``hold_slack_slow_ns``              0.2414    worst hold slack, slow
``setup_slack_fast_ns``             0.9814    worst setup or recovery slack, fast
``hold_slack_fast_ns``              0.1094    worst hold slack, fast
``slew_violations_*``               0         Liberty slew limit, each corner
``capacitance_violations_*``        0         Liberty capacitance limit, each corner
``fanout_violations_*``             0         Liberty fanout limit of 8, each corner
``worst_slack_ns``                  0.1094    smallest of the four slacks
``route_violations``                0         detailed router's violations of the final route
=================================== ========= ===============================================

The library's flip-flops are all rising-edge, so every register takes its clock through an
inverter, and the flow clones these inverters next to their registers. The clock tree has a root
buffer, four leaf buffers and 20 inverters. Its insertion delay is 0.40 ns at the slow corner and
0.16 ns at the fast one.

The outputs limit both checks. At the slow corner ``d`` reaches its pins 0.56 ns before the 1.4 ns
budget runs out, and at the fast corner it holds 0.11 ns longer than the 0.2 ns required. The
inputs meet hold by 0.24 ns at the slow corner, where the insertion delay is longest. The flow's
own final report, with both corners in one session and no derate, gave 0.60 ns of setup and
0.12 ns of hold slack. The router cleared its violations in four iterations (31, 11, 6, 0), and
the antenna check found none. The script took 61 s, and the same run through ``signoff sim`` gave
the same figures.
