SSK_DFFR_X1
===========

SSK_DFFR_X1 is a positive-edge master-slave flip-flop with an active-low asynchronous reset. Every pull-up and pull-down network is a sleepy stack, as in the other SSK cells, and every body is on its rail. The cell is drawn and passes drc, abutment, lvs, pex, lef and original in ``signoff run signoff/ssvbb.toml``. Its Liberty arcs, the retention testbench and the planted S-for-SB fault are not built yet and stand in ``signoff/pending``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - D
     - input
     - data, captured on the rising CLK while SB is 1
   * - CLK
     - input
     - clock
   * - RB
     - input
     - asynchronous reset, active low (Q = 0)
   * - S
     - input
     - gates of the sleep PMOS devices (0 active, 1 sleep)
   * - SB
     - input
     - gates of the sleep NMOS devices and clock enable (1 active, 0 sleep)
   * - Q
     - output
     - stored state
   * - VDD, VSS
     - power
     - supply rails

Schematic
---------

The cell is built from fourteen stages in ``cells/ssk_dffr_x1.py``, each a sleepy-stack gate from ``ssvbb/stacks.py``. An inverter has six devices and a NAND2 or clocked inverter ten, 120 in all. Halves and sleep devices are 0.30 um wide, the narrowest device the generator draws. The clock-gate stages gckb and gck use 0.45 um (NMOS) and 0.56 um (PMOS), because the internal clock drives eight clock gates over the longest wires of the channel, and the output inverter uses the halves of SSK_INV_X1 (0.37 and 0.56 um).

.. list-table::
   :header-rows: 1
   :widths: 12 22 18 48

   * - Stage
     - Kind
     - Output
     - Inputs and enable
   * - ckb
     - inverter
     - CLKB
     - CLK
   * - eni
     - clocked inverter
     - ENB
     - SB, enabled while CLK is low
   * - enf
     - clocked inverter
     - ENB
     - EN, enabled while CLK is high
   * - en
     - inverter
     - EN
     - ENB
   * - gckb
     - NAND2
     - GCKB
     - CLK, EN
   * - gck
     - inverter
     - GCK
     - GCKB
   * - db
     - inverter
     - DB
     - D
   * - mi
     - clocked inverter
     - MA
     - DB, enabled while GCK is low
   * - mf
     - clocked inverter
     - MA
     - MB, enabled while GCK is high
   * - mb
     - NAND2
     - MB
     - MA, RB
   * - si
     - clocked inverter
     - SA
     - MB, enabled while GCK is high
   * - sf
     - clocked inverter
     - SA
     - SX, enabled while GCK is low
   * - sx
     - NAND2
     - SX
     - SA, RB
   * - out
     - inverter
     - Q
     - SX

SB passes through the latch of eni, en and enf, which is transparent while CLK is low, and the internal clock is GCK = CLK AND EN. The cell therefore captures D on a rising CLK only when SB was 1 before that edge. A wake with CLK high cannot produce an extra edge, because the latch holds the old SB until CLK falls. A plain AND of CLK and SB is not used, because a rising SB would have no timing boundary to characterise (R7). While SB is 0, GCK stays low, the master follows D and the slave holds, with the clock running or stopped. RB forces MB and SX high through the two NAND2 stages, so Q falls whatever the clock does. The master stores DB through an inverting input stage, so that the NAND2 forces the state of a stored 0.

The stack nodes of every network are named after their stage (``out_xn`` is the NMOS stack node of the output inverter) and carry a Metal1 label in the layout, so that testbenches can probe them (R4).

Testbenches
-----------

``make schematic-bench`` runs ``benches/ssk_dffr_x1_schematic.sp`` on the schematic at both corners, one ngspice process each, with a clock of 10 ns, straight 100 ps edges and 5 fF on Q. It resets the cell, captures a 1 and a 0, stores each state through 200 ns of sleep with the clock running and D at the other level, and wakes with SB rising while CLK is high. Q must stay within 10 % of its rail through each stretch, GCK must stay low until the first edge after the wake, and that edge must capture D. ``BENCH_OPTIONS="--netlist PATH"`` runs the same testbench on the extracted netlist that ``signoff extract`` writes, and ``--compare`` runs both and reports the ratio of their clock-to-Q. ``--second`` runs an independent deck (``benches/ssk_dffr_x1_clock_to_q.sp``, a 20 ns clock with D set 5 ns before each edge and its own measurements) beside the testbench on one netlist, and fails unless each edge agrees within 5 % and the slower edge is the same in both. It is the second source of the clock-to-Q figures below.

The figures come from the runs of 20 December 2026 on the layout of this release (``make schematic-bench`` with no options, with ``--netlist build/extracted/SSK_DFFR_X1.spice``, and with ``--second`` on each netlist at the typical corner), and every check passed in each of them.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Netlist
     - Corner
     - Clock to Q, rising
     - Clock to Q, falling
   * - schematic
     - typ_1p20V_25C
     - 501 ps
     - 519 ps
   * - schematic
     - slow_1p08V_125C
     - 805 ps
     - 828 ps
   * - extracted
     - typ_1p20V_25C
     - 839 ps
     - 869 ps
   * - extracted
     - slow_1p08V_125C
     - 1391 ps
     - 1435 ps

The extracted cell is 1.68 to 1.73 times slower than the schematic. Most of the difference is wiring capacitance on the internal clock (about 8.7 fF on GCKB), which is why the clock-gate stages are wider than the rest. With 0.30 um clock-gate stages the extracted cell took 911 and 1059 ps at the typical corner, and at the slow corner its Q and GCK settled after the testbench's sampling points. The second deck agreed with the testbench within 0.03 % on both edges, for the schematic and for the extracted netlist at the typical corner.

Each testbench run takes about two CPU minutes a corner, so ``make test`` does not run them. Their parsing and judgement are covered by ``tests/test_schematic_bench.py``.

Layout
------

The PMOS and NMOS rows hold the stages from left to right in the order of the table, each stage separated from the next by a diffusion break. Each stage leaves the PMOS row with its output at its left end and the NMOS row with its output at its right end, so that the output is no straight Metal1 line across the channel and other nets pass the stage by changing layer at its sleep devices. A NAND2 has a second break in its PMOS row, because every unbroken order puts the output between two columns of the stack node. Every internal net is joined in poly and Metal1 in the routing channel (Row template reference, section Routing channel). The cell uses no Metal2.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - devices
     - 120
   * - width
     - 39.36 um (82 sites)
   * - area
     - 297.6 um2
   * - area of ``sg13g2_dfrbp_1``
     - 52.6 um2
   * - ratio
     - 5.66

The cell is too wide for a block. TAPs stand at most 38 um apart (37.44 um in the first block), which leaves at most 37.04 um between two of them, so no row can hold the cell until it loses at least six slots (design review, D7). The library aims at 2.5 times the kit's cell. The width is set by the device count, because every device takes a column pitch of 0.51 um in a single row, and by the 16 diffusion breaks of the stick. At 0.51 um a slot, 120 devices in two rows need 60 slots, 30.6 um, before any break. The breaks could be removed where neighbouring stages share a diffusion net, as eni and enf, mi and mf, and si and sf do, at the cost of a straight output line that other nets must then cross elsewhere. No network is narrowed to reach the figure.

Liberty and Verilog
-------------------

To Liberty and Verilog, SB is a synchronous enable.

.. code-block:: text

   next_state : "(D & SB) | (IQ & !SB)";
   clocked_on : "CLK";
   clear      : "!RB";

The synthesis view of the Liberty leaves out S and SB, and a netlist pass connects them after synthesis.

S and SB change one clock period apart (architecture, section Sleep control), so S is 1 only while every flip-flop is disabled. Liberty therefore has no S constraint, and the SB tables are taken with S held at 0 (C1).

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Pin
     - Check against rising CLK
     - Edges of the pin
     - Tables
   * - D
     - setup, hold
     - rise, fall
     - 4
   * - SB
     - setup, hold
     - rise, fall
     - 4
   * - RB
     - recovery, removal
     - rise
     - 2

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Condition
   * - drc, abutment, lvs, pex, lef, original
     - ``signoff run signoff/ssvbb.toml``, passing
   * - testbenches
     - ``make schematic-bench``, capture, reset, hold through sleep and wake with CLK high at both corners, on the schematic and on the extracted netlist
   * - logic, liberty, arcs
     - pending, the cell has no Liberty view yet
   * - retention testbench
     - pending, state held through 1 us of sleep with the clock running, stack nodes in their intended state
   * - fault ``s_for_sb_gate``
     - pending, the output-stage NMOS sleep gate moved from SB to S must fail the stack-node rows (R4, X1)
