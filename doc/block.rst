Proof block
===========

The proof block is not built yet. The block, its sleep synchroniser (C2) and its density report are listed in ``signoff/pending`` as ``plan:block:proof``, ``plan:review:C2`` and ``plan:block:density_report``. This page describes the block as designed.

Design
------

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
-------------

The ``sleep`` input is asynchronous to CLK. It is synchronised by two SSK_DFFR_X1 ahead of the tree, each with S tied low through TIELO and SB tied high through TIEHI, so both stay in active mode. The tree is driven from the second stage and timed from it, and both S and SB are timed at every flip-flop they reach (C1). Every flip-flop of the block therefore sees a change of S and SB ahead of the same rising edge.

Without the synchroniser, a change of ``sleep`` near a rising CLK would stop flip-flops on early and late branches on different edges, and the PRBS register would retain a mix of two states.

After ``sleep`` changes, CLK must deliver four rising edges before it may stop. A change inside the setup and hold window of the first stage can be taken one edge late, the two stages take one edge each, and at the fourth edge every flip-flop sees the new SB. This count holds only while the tree meets its timing from the second stage within one clock period. On wake the register resumes on the same edge in every flip-flop.

Flow
----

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
