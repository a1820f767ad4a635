SSK_DFFR_X1
===========

SSK_DFFR_X1 is a positive-edge master-slave retention flip-flop with an active-low asynchronous reset. The stages that hold or act while asleep are sleepy stacks, as in the other SSK cells, and keep Q through sleep. The data inverter and the master hold nothing through sleep and are power-gated behind one sleep header and one sleep footer. Every body is on its rail. The cell passes drc, abutment, lvs, pex, lef and original in ``signoff run signoff/ssvbb.toml``. Its Liberty arcs, the retention testbench and the planted S-for-SB fault are not built yet and stand in ``signoff/pending``.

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

The cell is built in ``cells/ssk_dffr_x1.py`` from fourteen stages of ``ssvbb/stacks.py``, 100 devices in all. A sleepy-stack inverter has six devices and a sleepy-stack NAND2 or clocked inverter ten. A gated inverter has two devices and a gated NAND2 or clocked inverter four, between the virtual rails VVDD and VVSS. The header (``pg_MPH``, 0.56 um, gate S) joins VDD to VVDD and the footer (``pg_MNF``, 0.45 um, gate EN) joins VSS to VVSS for the four gated stages together. Other halves and sleep devices are 0.30 um wide, the narrowest device the generator draws. The clock-gate stages gckb and gck use 0.45 um (NMOS) and 0.56 um (PMOS), because the internal clock drives eight clock gates over the longest wires of the channel, and the output inverter uses the halves of SSK_INV_X1 (0.37 and 0.56 um).

.. list-table::
   :header-rows: 1
   :widths: 10 18 10 30 32

   * - Stage
     - Kind
     - Output
     - Inputs and enable
     - Style
   * - ckb
     - inverter
     - CLKB
     - CLK
     - sleepy stack
   * - eni
     - clocked inverter
     - ENB
     - SB, enabled while CLK is low
     - sleepy stack
   * - enf
     - clocked inverter
     - ENB
     - EN, enabled while CLK is high
     - sleepy stack
   * - en
     - inverter
     - EN
     - ENB
     - sleepy stack
   * - gckb
     - NAND2
     - GCKB
     - CLK, EN
     - sleepy stack
   * - gck
     - inverter
     - GCK
     - GCKB
     - sleepy stack
   * - db
     - inverter
     - DB
     - D
     - gated
   * - mi
     - clocked inverter
     - MA
     - DB, enabled while GCK is low
     - gated
   * - mf
     - clocked inverter
     - MA
     - MB, enabled while GCK is high
     - gated
   * - mb
     - NAND2
     - MB
     - MA, RB
     - gated
   * - si
     - clocked inverter
     - SA
     - MB, enabled while GCK is high
     - sleepy stack
   * - sf
     - clocked inverter
     - SA
     - SX, enabled while GCK is low
     - sleepy stack
   * - sx
     - NAND2
     - SX
     - SA, RB
     - sleepy stack
   * - out
     - inverter
     - Q
     - SX
     - sleepy stack

SB passes through the latch of eni, en and enf, which is transparent while CLK is low, and the internal clock is GCK = CLK AND EN. The cell therefore captures D on a rising CLK only when SB was 1 before that edge. A wake with CLK high cannot produce an extra edge, because the latch holds the old SB until CLK falls. A plain AND of CLK and SB is not used, because a rising SB would have no timing boundary to characterise (R7). While EN is 0, GCK stays low, the master follows D and the slave holds, with the clock running or stopped. RB forces MB and SX high through the two NAND2 stages, so Q falls whatever the clock does. The master stores DB through an inverting input stage, so that the NAND2 forces the state of a stored 0.

The stack nodes of every sleepy-stack network are named after their stage (``out_xn`` is the NMOS stack node of the output inverter), and they and the virtual rails carry a Metal1 label in the layout, so that testbenches can probe them (R4).

Sleep and retention
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Stages
     - Style
     - State while asleep
   * - slave (si, sf, sx) and output inverter
     - sleepy stack
     - hold Q and obey RB
   * - enable latch and gated clock (ckb, eni, enf, en, gckb, gck)
     - sleepy stack
     - hold EN = 0 and GCK = 0 while CLK runs
   * - data inverter and master (db, mi, mf, mb)
     - gated
     - none, the virtual rails float

The master holds nothing that survives. While GCK is low it is transparent and follows D, and the enable latch keeps GCK low from the first clock edge after SB falls until the first edge after SB rises. The footer takes the latched enable EN rather than SB, because EN falls only while CLK is low, when the slave is already closed. After SB falls with the clock stopped high, EN stays 1, GCK stays high and the slave stays transparent to MB, so a footer on SB would leave MB held by charge alone (F1). While asleep the header and footer are both off. In the step with S and SB both low the header is on and the footer off, so the master's nodes drift towards VDD. The only always-on stage with a master node as a gate input is si, whose clock devices are off while GCK is low. A capture after the wake therefore includes the master's power-up through its footer once EN rises, and the SB setup time will be taken from a powered-down master.

The sleep sequence keeps S and SB one clock period apart (architecture, section Sleep control): SB falls, S rises on the next edge, and to wake S falls and SB rises on the next edge.

Testbenches
-----------

``make schematic-bench`` runs two decks on the schematic at both corners, one ngspice process each, with a clock of 10 ns, straight 100 ps edges and 5 fF on Q. ``benches/ssk_dffr_x1_schematic.sp`` resets the cell, captures a 1 and a 0, stores each state through 200 ns of sleep with the clock running and D at the other level, and wakes with SB rising while CLK is high. It then pulses RB while asleep with Q = 1, and pulses RB in the step with S and SB both low, once with Q = 0 and once with Q = 1, each followed by a wake with CLK high. Q must stay within 10 % of its rail through each stretch, RB must clear it, GCK must stay low until the first edge after each wake, and that edge must capture D. The virtual rails and MB are printed late in each sleep, unjudged. ``benches/ssk_dffr_x1_stopped_clock.sp`` captures a 1, lets SB fall 2 ns after the edge and holds CLK high for 30 us, then resumes the clock and enters sleep, and repeats this holding 0. Q must stay within 10 % of its rail through each stop, and EN must fall while CLK is low before S rises (F1).

``BENCH_OPTIONS="--netlist PATH"`` runs the same decks on the extracted netlist that ``signoff extract`` writes, and ``--compare`` runs both netlists and reports the ratio of their clock to Q. ``--second`` runs an independent deck (``benches/ssk_dffr_x1_clock_to_q.sp``, a 20 ns clock with D set 5 ns before each edge and its own measurements) beside the others on one netlist, and fails unless each edge agrees within 5 % and the slower edge is the same in both. It is the second source of the clock-to-Q figures below.

The figures come from the run of ``make schematic-bench BENCH_OPTIONS=--compare`` on the layout of this release (schematic netlist sha256 b5d1c5024871, extracted netlist sha256 b410db3aa59b). Every check of both decks passed on both netlists at both corners. The comparison's edge-order check failed at the typical corner, because the two edges differ by 2 ps (E9).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Netlist
     - Corner
     - Clock to Q, rising
     - Clock to Q, falling
   * - schematic
     - typ_1p20V_25C
     - 489 ps
     - 491 ps
   * - schematic
     - slow_1p08V_125C
     - 785 ps
     - 785 ps
   * - extracted
     - typ_1p20V_25C
     - 830 ps
     - 828 ps
   * - extracted
     - slow_1p08V_125C
     - 1375 ps
     - 1369 ps

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Netlist
     - Corner
     - Q through the 30 us stop holding 1
     - VVDD and VVSS late in the sleep holding 1
   * - schematic
     - typ_1p20V_25C
     - 1.200 V
     - 1.249 V, 0.191 V
   * - schematic
     - slow_1p08V_125C
     - 1.080 V
     - 1.118 V, 0.167 V
   * - extracted
     - typ_1p20V_25C
     - 1.200 V
     - 1.328 V, 0.092 V
   * - extracted
     - slow_1p08V_125C
     - 1.080 V
     - 1.182 V, 0.079 V

In the run of ``make schematic-bench BENCH_OPTIONS="--second --netlist build/extracted/SSK_DFFR_X1.spice"`` on the same extracted netlist, the second deck agreed with the testbench within 1 ps on both edges at both corners, and every check of the other decks passed again. The extracted cell is 1.69 to 1.75 times slower than the schematic, most of it in the wiring capacitance of the internal clock (D8). VVDD floats above VDD while asleep, because S rising couples into it through the header and along the strap beside the S track (E8).

Each run of the main deck takes about 2.8 CPU minutes a corner and the stopped-clock deck about half a minute, so ``make test`` does not run them. Their parsing and judgement are covered by ``tests/test_schematic_bench.py``.

Layout
------

The PMOS and NMOS rows hold the stages from left to right in the order of the table. Each sleepy-stack stage is separated from the next by a diffusion break, leaves the PMOS row with its output at its left end and the NMOS row with its output at its right end, so that the output is no straight Metal1 line across the channel and other nets pass the stage by changing layer at its sleep devices. A sleepy-stack NAND2 has a second break in its PMOS row, because every unbroken order puts the output between two columns of the stack node. The gated stages share their virtual-rail diffusion in one group, with two breaks between mi and mf in each row, which the channel needs to route the group, and one break on each side of the header and footer, whose widths differ from their neighbours' (E4). The virtual rails are joined by Metal1 straps in the contact zones (Row template reference, section Virtual rails). The header's gate joins S through the channel, because its VDD and VVDD strips leave no room for a contact on the S track (E3). Every other internal net is joined in poly and Metal1 in the routing channel. The cell uses no Metal2.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - devices
     - 100
   * - slots
     - 65, with 15 breaks in each row
   * - width
     - 34.08 um (71 sites)
   * - area
     - 257.6 um2
   * - area of ``sg13g2_dfrbp_1``
     - 52.6 um2
   * - ratio
     - 4.90

The cell fits between two TAPs, which leave at most 37.04 um between them (design review, D7), and ``make viacheck`` places it beside every other cell. The width is now set by the channel. Of 14 device orders tried for the gated group, three routed, all at 65 slots, and the order without breaks inside the group (64 slots) did not. The architecture aims at 31.2 um (65 sites), which the next steps approach by removing breaks where neighbouring stages share a diffusion net. No network is narrowed to reach the figure.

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
   * - width
     - ``test_drawn_width_fits_between_two_taps`` and ``make viacheck``
   * - testbenches
     - ``make schematic-bench``, capture, reset, hold through sleep, RB while asleep and in the step with S and SB low, wake with CLK high and the stopped clock at both corners, on the schematic and on the extracted netlist
   * - logic, liberty, arcs
     - pending, the cell has no Liberty view yet
   * - retention testbench
     - pending, state held through 1 us of sleep with the clock running, stack nodes in their intended state
   * - fault ``s_for_sb_gate``
     - pending, the output-stage NMOS sleep gate moved from SB to S must fail the stack-node rows (R4, X1)
