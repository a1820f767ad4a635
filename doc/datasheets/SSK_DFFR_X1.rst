.. SSK_DFFR_X1, written by ssvbb.datasheet from the Liberty files, the kit's Liberty and the layout generator; do not edit

SSK_DFFR_X1
===========

Positive-edge retention flip-flop with active-low reset RB and SB as clock enable.

Every figure on this page is read from the Liberty files of the library, except those of the kit's ``sg13g2_dfrbp_1``, which come from the kit's Liberty of the same corner. The library's files were written by the characterisation run ``make characterise``, in which ``ssvbb.characterise`` simulates the netlist of ``signoff extract`` in ngspice. Delays are taken at 50 % of the supply and slews between 20 % and 80 %, with straight input ramps. Setup, hold, recovery, removal and pulse widths are found by bisection on the level at which Q settles. These are capture boundaries. Near them clock to Q is longer than its table, so a path that starts at a flip-flop whose input only just meets one of them needs that margin. The Via1 sites of each pin are the track crossings on the pin where the layout generator (``ssvbb.access``) fits the kit's Via1 pad clear of all other Metal1. The rails are reached by the power grid and have no count.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 12 30 10 20 20

   * - Pin
     - Direction
     - Use
     - Via1 sites
     - Capacitance at typ_1p20V_25C (fF)
     - Capacitance at slow_1p08V_125C (fF)
   * - ``CLK``
     - input
     - rising-edge clock
     - 26
     - 11.7
     - 11.4
   * - ``D``
     - input
     - data
     - 1
     - 2.05
     - 1.99
   * - ``RB``
     - input
     - asynchronous clear, active low
     - 19
     - 5.88
     - 5.78
   * - ``S``
     - input
     - sleep control, high in sleep mode
     - 42
     - 12
     - 11.7
   * - ``SB``
     - input
     - sleep control, high in active mode, also the synchronous enable
     - 48
     - 14.1
     - 13.8
   * - ``Q``
     - output
     - output, the stored state
     - 13
     - 
     - 
   * - ``VDD``
     - power
     - supply, also the NWell tie
     - 
     - 
     - 
   * - ``VSS``
     - ground
     - ground, also the substrate tie
     - 
     - 
     - 

Function
--------

The cell stores IQ at the rising edge of CLK while SB is 1 and keeps it while SB is 0, so SB acts as a synchronous enable. RB at 0 clears IQ at once, whatever the clock and the mode. Q follows IQ. The ``ff`` group of the Liberty files reads as follows.

.. code-block:: text

   clocked_on : "CLK";
   next_state : "(D & SB) | (IQ & !SB)";
   clear      : "!RB";

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - RB
     - SB
     - CLK
     - IQ after
   * - 0
     - any
     - any
     - 0, at once
   * - 1
     - 1
     - rising edge
     - D
   * - 1
     - 0
     - rising edge
     - IQ, held
   * - 1
     - any
     - no rising edge
     - IQ, held

Sleep and wake sequence
-----------------------

The slave, the output stage and the clock gate are sleepy stacks and hold their state through sleep. The data inverter and the master hold nothing through sleep and are power-gated. Every body is on its rail: the PMOS bodies on VDD through the row NWell and the NMOS bodies on the substrate, which is VSS. No body is biased in this cell.

Into sleep SB falls first, and S rises at the next rising edge of CLK. Out of sleep S falls first, and SB rises at the next rising edge. Between the two edges the pins stand in the step of the table below. S and SB never change together, and ``!(S & SB)`` must hold at all times.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 60

   * - S
     - SB
     - State
     - The cell
   * - 0
     - 1
     - active
     - captures D at the rising edge of CLK
   * - 0
     - 0
     - step
     - holds Q and obeys RB
   * - 1
     - 0
     - sleep
     - holds Q and obeys RB
   * - 1
     - 1
     - illegal
     - must not occur

The order matters because S has no setup boundary to CLK. In the schematic of the earlier cell, whose master was a sleepy stack as well, a capture with S = 1 was 13 to 31 % slow however early S rose (finding X2 of the architecture's design review). On this cell S raised one edge early also turns the master's header off, and the sleep-sequence testbench found a rising capture 24 % slow and a falling capture that never happened (Testbenches, section Sleep-sequence testbench). S therefore has no constraint and no Liberty table, and the order keeps it at 0 whenever SB is 1 or changes.

The arcs check of ``signoff run signoff/ssvbb.toml`` simulates the setup and hold of D and SB, the recovery and removal of RB and the pulse widths of CLK and RB again at one grid point. The cell must work at each figure and must be disturbed 30 % short of it. The order of S and SB is no Liberty constraint, so sign-off does not simulate it. The project's own command bench ``sleep_sequence`` runs the order at both corners on the extracted cell and compares Q with the Verilog model and clock to Q with the Liberty files.

Area
----

239.501 um2, 4.55 times the 52.6176 um2 of the kit's ``sg13g2_dfrbp_1``. The cell's outline is taken from its LEF view and is the same at every corner.

Delay and slew
--------------

At an input slew of 96.6 ps on CLK and RB. The second load is the grid point of the Verilog model's delays. The clear arcs give the fall of Q after RB falls, one for each mode named in their ``when``.

.. list-table::
   :header-rows: 1
   :widths: 18 12 8 8 10 10 12 12

   * - Corner
     - Arc
     - Mode
     - Load (fF)
     - tpLH (ps)
     - tpHL (ps)
     - Rise slew (ps)
     - Fall slew (ps)
   * - typ_1p20V_25C
     - CLK to Q
     - any
     - 1
     - 710.6
     - 739.1
     - 70.1
     - 65.0
   * - typ_1p20V_25C
     - CLK to Q
     - any
     - 23.4
     - 934.3
     - 930.5
     - 310.3
     - 243.6
   * - typ_1p20V_25C
     - RB to Q
     - active
     - 1
     - 
     - 284.0
     - 
     - 70.1
   * - typ_1p20V_25C
     - RB to Q
     - active
     - 23.4
     - 
     - 482.9
     - 
     - 250.7
   * - typ_1p20V_25C
     - RB to Q
     - sleep
     - 1
     - 
     - 384.6
     - 
     - 82.8
   * - typ_1p20V_25C
     - RB to Q
     - sleep
     - 23.4
     - 
     - 660.7
     - 
     - 334.7
   * - slow_1p08V_125C
     - CLK to Q
     - any
     - 1
     - 1169.3
     - 1210.2
     - 114.1
     - 107.0
   * - slow_1p08V_125C
     - CLK to Q
     - any
     - 23.4
     - 1524.8
     - 1525.3
     - 485.8
     - 405.2
   * - slow_1p08V_125C
     - RB to Q
     - active
     - 1
     - 
     - 444.1
     - 
     - 114.9
   * - slow_1p08V_125C
     - RB to Q
     - active
     - 23.4
     - 
     - 773.8
     - 
     - 418.7
   * - slow_1p08V_125C
     - RB to Q
     - sleep
     - 1
     - 
     - 610.5
     - 
     - 133.9
   * - slow_1p08V_125C
     - RB to Q
     - sleep
     - 23.4
     - 
     - 1066.6
     - 
     - 559.4

``max_capacitance`` of ``Q`` is 128.2 fF, the load at which its transition at the slow_1p08V_125C corner reaches 2.5074 ns, the largest slew of the tables, taken over both arcs, every edge and every input slew.

Constraints
-----------

Each figure is the middle entry of its 3 x 3 table, with the pin and CLK both at a slew of 329.4 ps, and a pulse width is the middle entry of its list at the same slew. Setup and recovery are taken before the rising edge of CLK, hold and removal after it, so a negative hold lets the pin change before the edge. The edge column gives the edge of the pin, or the level of the pulse. Every search starts from the state that a CLK edge one cycle earlier leaves, as in a clocked block.

A D hold is the later of two searches. In one Q already holds the level that D has across the edge, and in the other Q holds the other level and D takes its level 3 ns before the edge.

The SB tables are taken with S held at 0, which the sleep order guarantees, and from a powered-down master, because the footer is off while SB is low. A rising SB setup therefore includes the power-up of the master. The SB tables are searched for a capture of D = 1 from IQ = 0 only, and a capture of 0 can need a longer setup (``plan:models:sb_tables_data_level`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 32 32

   * - Pin
     - Check
     - Edge
     - typ_1p20V_25C (ps)
     - slow_1p08V_125C (ps)
   * - ``D``
     - setup
     - rise
     - 1.2
     - 45.0
   * - ``D``
     - setup
     - fall
     - 127.5
     - 211.2
   * - ``D``
     - hold
     - rise
     - 7.5
     - -31.2
   * - ``D``
     - hold
     - fall
     - -121.2
     - -202.5
   * - ``SB``
     - setup
     - rise
     - 193.8
     - 282.5
   * - ``SB``
     - setup
     - fall
     - 486.2
     - 673.8
   * - ``SB``
     - hold
     - rise
     - -192.5
     - -281.2
   * - ``SB``
     - hold
     - fall
     - -485.0
     - -672.5
   * - ``RB``
     - recovery
     - rise
     - -298.8
     - -462.5
   * - ``RB``
     - removal
     - rise
     - 300.0
     - 463.8
   * - ``CLK``
     - pulse width
     - high
     - 549.0
     - 726.2
   * - ``CLK``
     - pulse width
     - low
     - 549.0
     - 589.0
   * - ``RB``
     - pulse width
     - low
     - 549.0
     - 650.2

Leakage
-------

Leakage is the power that every source delivers, the supply and the inputs alike, averaged over the last 200 us of a 10 ms hold of the stored state, because the master's virtual rails settle over milliseconds. Where the held state's ``.op`` converges, the two agree to four digits. A state whose storage nodes leave their levels, or whose power at the end of the hold differs from the power halfway, fails the characterisation. The step is the legal pair between the modes, with S and SB both low. The illegal pair has no state. ``sg13g2_dfrbp_1`` gives the ``cell_leakage_power`` of the kit's Liberty, and the last column divides the mean by it.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 10 10 12 12 12 12

   * - Corner
     - Mode
     - States
     - Mean (pW)
     - Greatest (pW)
     - Mean, Q = 0 (pW)
     - Mean, Q = 1 (pW)
     - ``sg13g2_dfrbp_1`` (pW)
     - Mean over the kit cell's
   * - typ_1p20V_25C
     - active
     - 12
     - 550.6
     - 594.4
     - 550.8
     - 550.2
     - 567.0
     - 0.971
   * - typ_1p20V_25C
     - sleep
     - 12
     - 220.2
     - 226.2
     - 224.0
     - 212.6
     - 567.0
     - 0.388
   * - typ_1p20V_25C
     - step
     - 12
     - 343.7
     - 355.1
     - 350.7
     - 329.8
     - 567.0
     - 0.606
   * - slow_1p08V_125C
     - active
     - 12
     - 1524.9
     - 1817.9
     - 1564.5
     - 1445.9
     - 2633.7
     - 0.579
   * - slow_1p08V_125C
     - sleep
     - 12
     - 679.3
     - 769.5
     - 728.2
     - 581.4
     - 2633.7
     - 0.258
   * - slow_1p08V_125C
     - step
     - 12
     - 943.1
     - 1060.5
     - 1003.4
     - 822.4
     - 2633.7
     - 0.358

``cell_leakage_power`` of the cell is its greatest state, 594.4 pW at typ_1p20V_25C and 1817.9 pW at slow_1p08V_125C, so that a block's leakage is not understated where a tool falls back on it.

Energy
------

Energy that the supply gives beyond leakage at an input slew of 96.6 ps, and for a rising Q also beyond the CV2 of the load. A passive figure is one edge of the pin that leaves Q where it is. S and SB are moved in the order of the sleep sequence, each with the other at the level it holds in that step. A negative figure is charge that the gates couple back into the supply.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Pin
     - Rise at typ_1p20V_25C (fJ)
     - Fall at typ_1p20V_25C (fJ)
     - Rise at slow_1p08V_125C (fJ)
     - Fall at slow_1p08V_125C (fJ)
   * - ``CLK``
     - 13.1
     - 27.5
     - 10.6
     - 22.3
   * - ``D``
     - 7.78
     - 12.6
     - 6.09
     - 10
   * - ``RB``
     - -3.14
     - 3.06
     - -2.49
     - 2.43
   * - ``S``
     - -14.3
     - 15.4
     - -11.3
     - 12.2
   * - ``SB``
     - 10.2
     - 14.2
     - 8.18
     - 11.4

.. list-table::
   :header-rows: 1
   :widths: 18 14 8 10 25 25

   * - Corner
     - Arc
     - Mode
     - Load (fF)
     - Q rising (fJ)
     - Q falling (fJ)
   * - typ_1p20V_25C
     - CLK to Q
     - any
     - 1
     - 29.1
     - 24.5
   * - typ_1p20V_25C
     - CLK to Q
     - any
     - 23.4
     - 29.4
     - 24.8
   * - typ_1p20V_25C
     - RB to Q
     - active
     - 1
     - 
     - 25.2
   * - typ_1p20V_25C
     - RB to Q
     - active
     - 23.4
     - 
     - 25.4
   * - typ_1p20V_25C
     - RB to Q
     - sleep
     - 1
     - 
     - 17.9
   * - typ_1p20V_25C
     - RB to Q
     - sleep
     - 23.4
     - 
     - 18.3
   * - slow_1p08V_125C
     - CLK to Q
     - any
     - 1
     - 23.6
     - 19.9
   * - slow_1p08V_125C
     - CLK to Q
     - any
     - 23.4
     - 23.9
     - 20.1
   * - slow_1p08V_125C
     - RB to Q
     - active
     - 1
     - 
     - 20.2
   * - slow_1p08V_125C
     - RB to Q
     - active
     - 23.4
     - 
     - 20.4
   * - slow_1p08V_125C
     - RB to Q
     - sleep
     - 1
     - 
     - 14
   * - slow_1p08V_125C
     - RB to Q
     - sleep
     - 23.4
     - 
     - 14.4
