Blocks
======

First block
-----------

The first block (``sleep_chain``) is the library's first placed and routed design. It holds eight parallel lanes of 26 inverters under sleep control, in which SSK_INV_X1 and VBB_INV_X1 alternate, 208 cells in all. Each lane runs from ``lane_in[n]`` to ``lane_out[n]``. The netlist is written by ``block/chain.py`` into ``build/block`` on every run, and the block grows into the proof block below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Function
   * - ``lane_in[7:0]``
     - input
     - lane inputs
   * - ``lane_out[7:0]``
     - output
     - lane outputs, each equal to its input (26 inverting stages)
   * - ``S``
     - input
     - sleep control of every cell, high in sleep mode
   * - ``SB``
     - input
     - sleep control of every cell, high in active mode

S and SB are block ports. Each is routed as one net from its port to the S or SB pin of every cell, 209 pins per net, and the router makes every join between abutted cells. The flow never treats them as logic inputs. The netlist is taken as written, without synthesis. After the power grid is built, every instance and both nets are marked dont_touch (``block/sleep_pins.tcl``), so the nets are never buffered and no cell is resized or swapped for its twin of the same function. The constraints hold S at 0 and SB at 1 with ``set_case_analysis``, so the lanes are timed in active mode. The block enters sleep mode when its ports are driven so. It has no flip-flops, so the order of the Sleep control section below does not apply to it.

Platform
~~~~~~~~

``python3 -m ssvbb.platform`` writes an OpenROAD-flow-scripts platform into ``build/platform/ssvbb`` at every run. It takes the technology LEF, the KLayout technology and layer files, ``setRC.tcl``, ``fastroute.tcl`` and the extraction rules from ``$FLOW_HOME/platforms/ihp-sg13g2`` unchanged, and adds the library's LEF (site and macros in one file), both Liberty files and the cell layouts from ``build``. Nothing of the kit's platform is committed. Three scripts are written from ``rules/template.toml``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Script
     - Content
   * - ``make_tracks.tcl``
     - Metal1 tracks every 0.42 um and Metal2 tracks every 0.48 um starting 0.24 um into the row, both counted from the first row's origin, so that every track crossing falls on the cells' own pin grid. Metal3 and above keep the kit's pitches.
   * - ``pdn.tcl``
     - Metal1 rails of the template's width (0.30 um) on every row boundary, a ring of 5 um wide TopMetal1 and TopMetal2 4.5 um outside the core, and TopMetal1 and TopMetal2 straps 2.2 um wide every five rows (37.8 um), joined to the rails by via stacks.
   * - ``tapcell.tcl``
     - a TAP at both ends of every row, and ``tapcell -distance`` at half the TAP pitch (19 um)
   * - ``config.mk``
     - our LEF, Liberty (typical and slow) and GDS, ``PLACE_SITE`` ``ssvbb_site``, FILL2 and FILL1 as fill cells, and TAP, FILL1 and FILL2 as dont_use

OpenROAD's ``tapcell`` places its first tap one distance from the row start and, in alternate rows, a tap only every second distance (V2). Half the pitch therefore keeps neighbouring TAPs at most 38 um apart in every row, and the row-end TAPs keep the ends of the row within reach.

The rails are kept at the template's width because a wider rail would need M1.e spacing to the first Metal1 track (R11). The generator stops with a message when a LEF, Liberty file or layout of the library is missing, when the kit's platform lacks a file, and when the rule file fails to load, which includes a TAP pitch of more than twice the latch-up distance.

Flow
~~~~

``make block`` generates the platform and the netlist and runs the flow of OpenROAD-flow-scripts with ``block/config.mk`` in a fresh ``build/block``, through floorplan, tap insertion, power grid, placement, global and detailed routing and fill, and writes ``6_final.odb`` and ``6_final.gds`` under ``build/block/results/ihp-sg13g2/sleep_chain/base``. The core is 208 sites by 13 rows with its corner on a multiple of both track pitches.

Several steps of the stock flow are left out, because the library does not hold the cells they need yet. They return with the cells.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Step
     - Reason
     - Returns with
   * - tie repair (``repair_tie_fanout``)
     - stops at ``get_lib_cell`` without TIELO and TIEHI (V5), and the block has no constants
     - TIEHI, TIELO
   * - buffer insertion and resizing (``repair_design``, port buffering, timing repair)
     - ``repair_design`` stops on RSZ-0022 without a buffer (V5), and ``block/no_buffers.tcl`` replaces the step with a message
     - BUF_X4
   * - clock tree synthesis
     - the block has no clock net, and ``clock_tree_synthesis`` stops on RSZ-0110 without a buffer, so ``block/no_clock.tcl`` replaces it with a message
     - BUF_X4 and the proof block's clock
   * - antenna repair
     - the library has no antenna diode
     - not planned

After the flow, ``python3 -m ssvbb.tapcheck`` reads the placed database and fails unless every row starts and ends with a TAP, neighbouring TAPs are at most 38 um apart and no point of a row lies more than 20 um from a TAP's tie Activ (LU.a, LU.b). Ties of neighbouring rows and the guard rings of pocket cells are not counted, so the check is stricter than the rules. ``signoff run --early`` cannot judge this, because it takes no cells configuration and judges no tap distance on ihp-sg13g2, which is listed in ``signoff/pending`` as ``early/ssvbb:placement:taps``.

Sign-off
~~~~~~~~

``[routed]`` in ``signoff/ssvbb.toml`` points at the final database and GDS. The routed check requires every row cell in the block as it is now drawn and runs the kit's DRC deck and an LVS of the whole block, which compares the body of every transistor. A TAP without its NWell tie leaves the PMOS bodies of the block on floating wells, and the planted fault ``tap_without_nwell_tie`` shows that the routed LVS and the kit's LU.a rule both fail on it.

Results
~~~~~~~

The figures are those of ``make block`` and ``signoff run signoff/ssvbb.toml`` in the clean-clone ``.ci/run`` of commit 36b676b on 8 cores, in which SSK_INV_X1 is drawn through the routing channel. The flow's reports give the timing.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Die
     - 140.16 x 143.64 um (20133 um2)
   * - Core
     - 99.84 x 98.28 um (9812 um2), 13 rows
   * - Logic cells
     - 208 (104 SSK_INV_X1, 104 VBB_INV_X1)
   * - TAP
     - 63 (26 at row ends, 37 from ``tapcell``)
   * - Fill
     - 576 FILL2, 74 FILL1
   * - Instances
     - 921
   * - Utilisation
     - 55 % (5363 um2 of cells and TAPs over the core)
   * - Farthest Activ from a TAP tie
     - 18.50 um (limit 20 um)
   * - Widest TAP pitch
     - 37.44 um (limit 38 um)
   * - Signal wire
     - 2448 um (1475 um Metal2, 973 um Metal3), 1376 vias
   * - Detailed routing
     - 0 violations
   * - Routed check
     - DRC clean, LVS 1248 devices match
   * - Longest lane, typical corner, active mode
     - 2.66 ns for 26 stages, slack 1.34 ns to the 5 ns virtual clock
   * - Flow time
     - 60 s wall, 79 s of CPU (1.3 CPU minutes, budget 10)

The utilisation follows from the cell areas, 104 x 18.144 + 104 x 29.030 + 63 x 7.258 = 5363 um2 over 99.84 x 98.28 = 9812 um2. The farthest Activ lies midway between two TAPs 37.44 um apart, whose ties (0.44 um wide) leave 37.00 um between them, so it is 18.50 um from both. The longest lane averages 102 ps a stage. The typical tables give 66 to 86 ps for SSK_INV_X1 and 96 to 121 ps for VBB_INV_X1 at 3 fF and input slews of 80 to 110 ps, and each stage drives the next cell's input (3.6 or 4.5 fF) and its wire, so the figure lies where the tables put it.

.. figure:: sleep_chain.png
   :width: 100 %

   The routed first block, drawn by ``block/picture.py`` with the kit's layer properties from ``6_final.gds``.

Proof block
-----------

The proof block is not built yet. The block, its sleep synchroniser (C2) and its density report are listed in ``signoff/pending`` as ``plan:block:proof``, ``plan:review:C2`` and ``plan:block:density_report``. This page describes the block as designed.

Design
~~~~~~

The block exercises the library in a small link self-test circuit with a single clock domain (CLK). A two-bit counter gives the word strobe, so there is no divided clock.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Function
   * - PRBS7 generator
     - polynomial x^7 + x^6 + 1
   * - Serialiser
     - 4:1
   * - Deserialiser
     - 1:4
   * - Word counter
     - two bits, gives the word strobe
   * - Sleep synchroniser
     - two SSK_DFFR_X1 in series, held active
   * - Sleep tree
     - always-on INV_X1 and BUF_X4 cells that drive S and SB of every sleep cell

The block uses every row cell. Cells that synthesis does not choose are instantiated in the RTL where they have a real use, such as TIEHI and TIELO for constants and VBB_INV_X1 in the output stage.

Sleep control
~~~~~~~~~~~~~

The ``sleep`` input is asynchronous to CLK. A sequencer of three always-on SSK_DFFR_X1, each with S tied low through TIELO and SB tied high through TIEHI, synchronises it in two stages and delays it by one more, and gives SB = !(q2 | q3) and S = q2 & q3, so SB falls an edge before S rises and S falls an edge before SB rises (architecture, section Sleep control). The tree carries both from the sequencer. SB is timed at every flip-flop it reaches, and S, which has no check to CLK, must arrive within half a clock period of SB (C1).

Without the synchroniser, a change of ``sleep`` near a rising CLK would stop flip-flops on early and late branches on different edges, and the PRBS register would retain a mix of two states.

After ``sleep`` changes, CLK must deliver four rising edges before it may stop. A change inside the setup and hold window of the first stage can be taken one edge late, the two stages take one edge each, and at the fourth edge every flip-flop sees the new SB. This count holds only while the tree meets its timing from the second stage within one clock period. On wake the register resumes on the same edge in every flip-flop.

Flow
~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Tool
   * - Polynomial reference
     - Python model in ``block/model``
   * - RTL against the reference
     - Icarus, with vectors from the Python model
   * - Synthesis
     - Yosys against a synthesis view of the Liberty without S and SB, followed by a netlist pass that connects S and SB of every sleep cell to the tree
   * - Place and route
     - OpenROAD-flow-scripts with a platform generated into ``build/platform`` from the ihp-sg13g2 one, whose ``make_tracks.tcl``, ``pdn.tcl`` and ``tapcell.tcl`` are written from the rule file (R11)
   * - Timing
     - setup and hold of S and SB at every flip-flop, from the second synchroniser stage
   * - Gate-level test
     - Icarus on the routed netlist with the library's Verilog. Sleep is asserted mid-sequence with the clock running and then released, and the sequence must continue exactly.
   * - Sign-off
     - ``[routed]`` in ``signoff/ssvbb.toml``

The first routed block is an inverter chain with sleep control, TAP, FILL1 and FILL2, which proves the generated platform. It grows into the proof block.

In release 3 the block's GDS is merged and the kit's ``run_drc.py`` is run with density enabled. The result is a listed report, not a gate.
