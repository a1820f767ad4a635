.. FILL1, written by ssvbb.datasheet from the Liberty files and the layout generator; do not edit

FILL1
=====

One-site filler that carries the rails and the row NWell across a gap.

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
   * - ``VDD``
     - power
     - supply
     - 
     - 
     - 
   * - ``VSS``
     - ground
     - ground
     - 
     - 
     - 

Function
--------

The cell has no logic and no devices. It carries the rails, the row NWell and the pSD band across a gap of the row and ties neither well, which the TAP cells of the row do.

Sleep behaviour and body bias
-----------------------------

The cell has no sleep pins and behaves the same in both modes of the row.

The cell has no devices. Its piece of the row NWell is held on VDD, and the substrate under it on VSS, by the TAP cells of the row.

Area
----

3.629 um2. The cell's outline is taken from its LEF view and is the same at every corner.

Leakage
-------

Leakage is the power that every source delivers in ``.op`` with the state set, the supply and the inputs alike, which is the definition that sign-off simulates again. The inputs' share is gate current. The inverter study defines its static power per mode and input state by the same sum. The states where S equals SB are listed as well, so that a power tool never falls back on ``cell_leakage_power``, which is the greatest state.

The cell has no device, so its leakage is zero in the Liberty files. Leakage of the well junctions is not modelled.
