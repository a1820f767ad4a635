SSK_DFFR_X1
===========

SSK_DFFR_X1 is not built yet. The cell and the timing rule of C1 are listed in ``signoff/pending`` as ``plan:cell:SSK_DFFR_X1`` and ``plan:review:C1``. This page describes the cell as designed.

Design
------

SSK_DFFR_X1 is a positive-edge master-slave flip-flop with an active-low asynchronous reset. Every pull-up and pull-down network is a sleepy stack, as in the other SSK cells, and every body is on its rail.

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
     - asynchronous reset, active low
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

SB passes through a latch that is transparent while CLK is low, and the latched value gates the internal clock. The cell therefore captures D on a rising CLK only when SB was 1 before that edge. A wake with CLK high cannot produce an extra edge, because the latch holds the old SB until CLK falls. A plain AND of CLK and SB is not used, because a rising SB would have no timing boundary to characterise (R7).

In sleep the cell holds its state with the clock running or stopped.

Liberty and Verilog
-------------------

To Liberty and Verilog, SB is a synchronous enable.

.. code-block:: text

   next_state : "(D & SB) | (IQ & !SB)";
   clocked_on : "CLK";
   clear      : "!RB";

The synthesis view of the Liberty leaves out S and SB, and a netlist pass connects them after synthesis.

Timing checks
-------------

S and SB reach every cell through separate branches of the buffer tree, so S can rise before a capturing edge while SB still enables the capture. The D setup and hold and the clock-to-Q tables are characterised with S = 0 and do not hold while S moves. S is therefore timed against the rising CLK like SB (C1). Its setup and hold window is sized so that, while S stays outside it, the active-mode tables remain valid through a capture.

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
   * - S
     - setup, hold
     - rise, fall
     - 4
   * - RB
     - recovery, removal
     - rise
     - 2

This gives 14 constraint tables per corner, each 3 x 3 with bisection seeded from the neighbouring point. The tables dominate characterisation and must fit the budget of 30 CPU minutes for every cell at both corners (R10). Any block that uses the cell must time both S and SB.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Condition
   * - logic
     - the transistors follow the Liberty function and the Verilog model in ngspice
   * - arcs
     - delays, slews and all 14 constraint tables agree with fresh ngspice runs
   * - retention bench
     - state held through 1 us of sleep with the clock running, then correct capture on the first edges after wake, also with CLK high at wake
   * - retention bench, stack nodes
     - in active mode every bypassed stack node lies within 5 mV of its rail, and in sleep the node of every off network rises above 5 mV
   * - fault ``s_for_sb_gate``
     - the output-stage NMOS sleep gate moved from SB to S in schematic and layout must fail the stack-node rows (R4)
