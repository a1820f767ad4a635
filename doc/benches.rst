Testbenches
===========

The project's own testbenches are plain ngspice decks in ``benches/``. Each one is a ``[[bench]]`` of ``signoff/ssvbb.toml``, and its figures are judged by ``[[spec]]`` rows at every corner of the library. Sign-off supplies the models, the temperature and the supply ``{vdd}``, so a deck holds neither models nor ``.temp``.

Reverse body bias sweep
-----------------------

``benches/vsb_sweep.sp`` checks the direction of equation (1) of the reference paper (section Proposed work): the subthreshold current of an off device falls as its reverse source-body bias Vsb rises. It biases one ``sg13_lv_nmos`` (0.37 um) and one ``sg13_lv_pmos`` (0.56 um), the widths of the halves of VBB_INV_X1, with the gate on the source and the drain on the other rail. One ``dc`` sweep moves Vsb from 0 to 0.5 V in 0.05 V steps. The NMOS body sits at -Vsb and the PMOS body at VDD + Vsb.

The current is read at the drain. At the slow corner the source current of the PMOS changes sign near 0.48 V, where junction leakage takes over, and its drain current turns up beyond about 0.6 V, so the sweep ends at 0.5 V (finding R8 of the design review).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - ``nmos_step_ratio``, ``pmos_step_ratio``
     - drain current at one step over the current at the next, printed once per step (10 values)
   * - ``nmos_ioff_0mv``, ``pmos_ioff_0mv``
     - drain current with no body bias, in pA
   * - ``nmos_ioff_500mv``, ``pmos_ioff_500mv``
     - drain current at 0.5 V reverse bias, in pA

The rows ``vsb_nmos_step`` and ``vsb_pmos_step`` require every ratio to be at least 1.001, so that each step lowers the current by 0.1 % or more and a flat step cannot pass on the printed digits. A ratio keeps its value when the current changes sign, so the four current rows require a positive drain current, which catches a reversed sense of measurement.

Sign-off runs no deck that lacks a cell of the library. A TAP is therefore placed between the two body nodes only so that the deck is accepted. It holds no device and ties nothing in simulation, because the bodies are driven by their own sources, and its extracted netlist adds 0.1 fF between the two bodies, which a DC sweep does not see.

The figures below were printed by ``signoff sim signoff/ssvbb.toml vsb_sweep`` at each corner, on the deck as committed.

.. list-table::
   :header-rows: 1
   :widths: 24 12 20 20 24

   * - Corner
     - Device
     - At 0 V (pA)
     - At 0.5 V (pA)
     - Least step ratio
   * - typ_1p20V_25C
     - NMOS
     - 6.68
     - 1.31
     - 1.124
   * - typ_1p20V_25C
     - PMOS
     - 26.2
     - 3.76
     - 1.166
   * - slow_1p08V_125C
     - NMOS
     - 45.4
     - 8.22
     - 1.147
   * - slow_1p08V_125C
     - PMOS
     - 214
     - 103
     - 1.018

The PMOS at the slow corner falls least, by 1.8 % in its last step, which agrees with the flattening that R8 describes.

``tests/test_vsb_sweep.py`` runs the deck in ngspice at the typical corner. It checks the number of figures, plants a body source that moves back at one step and expects exactly one ratio below the row's limit, and expects the output reader to fail on a missing or garbled figure and on an ngspice error. A separate ``.op`` deck reads the source current with the drain on the supply at 0 V bias, and its currents must lie within 10 % of the sweep's first point for both devices.
