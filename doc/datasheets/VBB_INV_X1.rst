.. VBB_INV_X1, written by ssvbb.datasheet from the Liberty files and the layout generator; do not edit

VBB_INV_X1
==========

Sleepy-stack inverter with output-side sleep devices and MP2 in an NWell pocket on XP.

Every figure on this page is read from the Liberty files of the library. They were written by the characterisation run ``make characterise``, in which ``ssvbb.characterise`` simulates the netlists of ``signoff extract`` in ngspice. Delays are taken at 50 % of the supply and slews between 20 % and 80 %, with straight input ramps. The Via1 sites of each pin are the track crossings on the pin where the layout generator (``ssvbb.access``) fits the kit's Via1 pad clear of all other Metal1. The rails are reached by the power grid and have no count.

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
   * - ``A``
     - input
     - logic input
     - 2
     - 4.48
     - 4.34
   * - ``S``
     - input
     - sleep control, high in sleep mode
     - 7
     - 1.15
     - 1.12
   * - ``SB``
     - input
     - sleep control, high in active mode
     - 4
     - 1.22
     - 1.19
   * - ``Y``
     - output
     - logic output
     - 3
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

``Y = !A``

Sleep behaviour and body bias
-----------------------------

Active mode is ``!S & SB`` and sleep mode is ``S & !SB``. In active mode the sleep devices (MPS, MNS) are on and bypass the output-side halves of the split stacks. In sleep mode they are off, and the cell keeps computing through its stacked halves at reduced speed, so its output stays driven. With S and SB both low, the step between the modes, the cell computes as well. The falling output of VBB_INV_X1 is slower in the step than in sleep, so its sleep arcs do not cover the step. S and SB both high is illegal, and the Verilog model gives X on the output there, so that a simulation shows where the sleep nets break the sleep order.

MP2 stands in an NWell pocket tied to XP, its own source, so it works without body effect. The sleep device MPS keeps its body on VDD while its source is the stack node XP, which moves away from the rail when the stack turns off in sleep, so its reverse source-body bias rises and its leakage falls. Only the PMOS side is biased. Every NMOS body is tied to ground (VSS) through the substrate, because an isolated p-well needs nBuLay, whose spacing rules (NBL.c 3.20 um to other nBuLay, NBL.d 2.20 um to the row NWell) do not fit a row cell.

Area
----

29.030 um2. The cell's outline is taken from its LEF view and is the same at every corner.

Delay, slew and energy
----------------------

At an input slew of 96.6 ps. The energy is ``rise_power`` plus ``fall_power``, the energy that the supply gives for one rising and one falling output beyond leakage and the CV2 of the load. The second load is the grid point of the Verilog model's delays.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 10 10 12 12 10

   * - Corner
     - Mode
     - Load (fF)
     - tpLH (ps)
     - tpHL (ps)
     - Rise slew (ps)
     - Fall slew (ps)
     - Energy (fJ)
   * - typ_1p20V_25C
     - active
     - 1
     - 98.7
     - 89.0
     - 47.0
     - 36.8
     - 6.36
   * - typ_1p20V_25C
     - active
     - 23.4
     - 294.5
     - 242.5
     - 308.0
     - 229.7
     - 7.19
   * - typ_1p20V_25C
     - sleep
     - 1
     - 94.9
     - 87.7
     - 53.8
     - 42.4
     - 3.94
   * - typ_1p20V_25C
     - sleep
     - 23.4
     - 339.9
     - 281.2
     - 388.7
     - 293.0
     - 4.59
   * - slow_1p08V_125C
     - active
     - 1
     - 135.5
     - 124.3
     - 71.8
     - 58.0
     - 5.31
   * - slow_1p08V_125C
     - active
     - 23.4
     - 445.3
     - 384.8
     - 481.5
     - 388.4
     - 5.88
   * - slow_1p08V_125C
     - sleep
     - 1
     - 129.1
     - 119.8
     - 81.7
     - 66.5
     - 3.44
   * - slow_1p08V_125C
     - sleep
     - 23.4
     - 515.7
     - 447.8
     - 608.2
     - 496.0
     - 3.84

``max_capacitance`` of ``Y`` is 103.6 fF, the load at which its transition at the slow_1p08V_125C corner reaches 2.5074 ns, the largest slew of the tables, taken over every mode, edge and input slew.

Leakage
-------

Leakage is the power that every source delivers in ``.op`` with the state set, the supply and the inputs alike, which is the definition that sign-off simulates again. The inputs' share is gate current. The inverter study defines its static power per mode and input state by the same sum. The states where S equals SB are listed as well, so that a power tool never falls back on ``cell_leakage_power``, which is the greatest state.

.. list-table::
   :header-rows: 1
   :widths: 34 12 27 27

   * - State
     - Mode
     - typ_1p20V_25C (pW)
     - slow_1p08V_125C (pW)
   * - ``!A & !S & SB``
     - active
     - 32.1
     - 52.5
   * - ``A & !S & SB``
     - active
     - 53.1
     - 311
   * - ``!A & S & !SB``
     - sleep
     - 19.1
     - 20.8
   * - ``A & S & !SB``
     - sleep
     - 28.1
     - 152
   * - ``!A & !S & !SB``
     - neither
     - 27.3
     - 23.2
   * - ``A & !S & !SB``
     - neither
     - 44.4
     - 309
   * - ``!A & S & SB``
     - neither
     - 23.9
     - 50.1
   * - ``A & S & SB``
     - neither
     - 36.8
     - 153

Mode change
-----------

Energy that the supply gives, beyond leakage, when the sleep pins switch at a slew of 96.6 ps. Into sleep SB falls and S rises a clock period later, and out of sleep S falls and SB rises a clock period later. Each pin is characterised alone with the other at the level it holds in that step, and each figure below is the sum of the two pins' edges. A negative figure is charge that the gates of the sleep devices couple back into the supply. The S and SB drivers spend more than that on the pin capacitances.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Into sleep (fJ)
     - Out of sleep (fJ)
   * - typ_1p20V_25C
     - -0.254
     - 1.18
   * - slow_1p08V_125C
     - -0.214
     - 0.962
