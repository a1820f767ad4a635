Characterisation
================

The timing and power views of the library come from the project's own characteriser, ``ssvbb.characterise``. It simulates in ngspice the netlists that ``signoff extract`` writes into ``build/extracted`` and no other extraction, because sign-off simulates these same netlists again to judge the Liberty files. The grid, thresholds and bench settings are kept in ``rules/liberty.toml``, and the corners are read from the locked limits of the specification.

``make characterise`` runs the whole chain. The characteriser writes one figure file per cell and corner into ``build/char``, ``ssvbb.liberty`` turns them into ``build/lib/ssvbb_sg13g2_CORNER.lib``, ``ssvbb.verilog`` writes the models from the typical Liberty and ``ssvbb.datasheet`` writes the datasheets from both Liberty files. ``make views`` copies them to ``lib/``, ``verilog/`` and ``doc/datasheets/``.

Simulation
----------

Each ngspice process handles one arc of one cell at one corner, in one side state. Its control block steps through the 7 x 7 grid of input slew and load for both input edges, so the models are loaded once per arc. A leakage process solves every input state of a cell in a single ``.op``, with one instance and its own sources per state, and a pin process runs the charge and mode-change transients. Processes are shared out to a pool of workers whose number is taken from ``nproc``. Every worker keeps one run folder under ``build/char/work``, with a copy of the kit's ``.spiceinit`` that sets one thread and the random seed 1.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - Input slews (ns)
     - 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
   * - Loads (pF)
     - 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3
   * - Delay thresholds
     - 50 % of the supply at input and output
   * - Slew thresholds
     - 20 % and 80 % of the supply, with ``slew_derate_from_library`` 1
   * - Input edge
     - a straight ramp from rail to rail over 1/0.6 of the slew
   * - Time step
     - 10 ps
   * - Window
     - 0.2 ns before the edge, the ramp, then 2 ns plus 120 ns per pF of load
   * - Settling
     - the output must lie within 1 % of the supply from its final rail at the end of the window, or the run fails

The grid is the kit's own, so that blocks can mix these views with the kit's. Every transient starts from the operating point of its initial input state, so the stack nodes of a sleep cell start where a long idle leaves them.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - Delay, slew
     - Read at the thresholds above. For each grid point the side state with the greatest delay is taken, with its slew. Sleep cells have one timing group per mode, with ``when`` set to ``!S & SB`` (active) or ``S & !SB`` (sleep).
   * - Energy
     - The energy that the supply delivers over the window, less the leakage of the initial state over the window and, for a rising output, less the charge put on the load (C times VDD times the output voltage at the end of the window). The greatest side state is taken.
   * - Pin capacitance
     - Charge delivered into the pin over its swing, at an input slew of 0.0966 ns and a load of 0.0234 pF, in every mode and every state of the other inputs in which the output follows the pin, so that the Miller charge is included. The greatest rising and falling figures are ``rise_capacitance`` and ``fall_capacitance``, and the greater of the two is ``capacitance``. S and SB are each ramped alone, as the mode change below.
   * - Mode change
     - The supply energy of each sleep pin switching alone, per input slew, because S and SB change a clock period apart (architecture, section Sleep control). SB moves with S low, and S moves with SB low, the levels that the sleep order gives them (``sleep_order`` in ``rules/liberty.toml``). Both edges of a pin are taken from the input state whose full cycle of that pin costs most, and each pin's ``internal_power`` holds its own edges.
   * - Leakage
     - The power that every source delivers in ``.op``, the supply and the inputs alike, with the output set by ``.nodeset``. Sleep cells list every state of S and SB, the two where they are equal included, so the states cover every input and a power tool never falls back on ``cell_leakage_power``, which is the greatest state.
   * - ``max_capacitance``
     - The load at which the output transition at the slow corner reaches 2.5074 ns, the largest slew of the tables, over every mode, edge and input slew. Both Liberty files carry the same value.

The leakage definition is the one that sign-off simulates again. The inverter study defines its static power per mode and input state by the same sum (VDD, A, S and SB). In sleep with A = 1 the inputs deliver most of the leakage of SSK_INV_X1 (17.9 pW of 30.9 pW at the typical corner), which a supply-only figure would miss.

Checks of the figures
---------------------

Sign-off's arcs check simulates every kind of figure above again, except ``max_capacitance``. For that, a test (``test_max_capacitance_against_a_second_simulation``) writes its own deck for SSK_INV_X1 at the slow corner with the largest input slew and the load of ``max_capacitance`` (99.9 fF). The slowest output transition of the four mode and edge combinations is 2.499 ns (sleep mode, rising output) against the 2.5074 ns that defines the limit. The Verilog delays are checked against the table entries they are taken from (cell_rise and cell_fall at 0.0966 ns and 0.0234 pF), and the datasheets and models against the committed Liberty files.

Sign-off's energy items for S and SB each simulate one mode change in one input state. At the typical corner they gave 0.217 fJ for S and 0.022 fJ for SB (run ``signoff run signoff/ssvbb.toml --only arcs -v`` after the band Metal1 was cut back for pin access), where Liberty gives 0.111 fJ per pin. The supply's share of a full sleep period is 0.22 fJ with A = 1 and 0.02 fJ with A = 0, so sign-off's two items are the two input states, and the Liberty split is half of the worse one. Both items pass, but neither confirms the pin figure within a factor of 1.35 (row K2 of the design review). The S and SB drivers spend about 3 fJ a period on the pin capacitances, which a power tool counts as switching power.

Use in a block
--------------

The timing and power groups of a sleep cell carry the mode in their ``when``. Tools read them as follows, as seen in one-off OpenSTA runs of one SSK_INV_X1 on the typical Liberty.

- Timing. Without case analysis both modes' arcs are timed and the slower, sleep, wins. Active-mode timing of a block sets ``set_case_analysis 0`` on S and ``set_case_analysis 1`` on SB.
- Leakage. Each ``leakage_power`` state is weighted by the probability of its ``when``. Case analysis does not change it, so a power run sets the duty of S and SB with ``set_power_activity`` (for sleep, duty 1 on S and 0 on SB).
- Internal energy. The internal power of the A to Y arcs did not change with the duty of S and SB, so OpenSTA does not tell the two modes' tables apart.

Flip-flops
----------

A cell whose module gives ``FLIP_FLOP`` (its Liberty ``ff`` group) is characterised by ``ssvbb.sequential``. It reads the roles of the pins from the group: the clock, the clear (one active-low pin), the enable (the pin with which ``next_state`` keeps ``IQ`` when low) and the data. The module also gives the levels of its storage nodes in a stored state (``STORED``), the master's levels while it is powered (``MASTER_LEVELS``) and the inner latch that follows a pin (``LATCHED``, the enable latch EN of SSK_DFFR_X1, which follows SB). Every transient starts from ``.ic`` on those nodes, so a run starts in a known state without a capture first. The searches start from a clocked state instead, as described below. All runs are active mode (S low, SB high) except where a table names another mode. Each ngspice process reshapes its sources with ``alter`` between runs, because ``reset`` reads the model library again, which took 0.33 s each time (L1).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - Clock to Q
     - ``rising_edge``, 7 x 7 over clock slew and load. One run holds a rising and then a falling capture, with D moved while the clock is high. The energy of each capture is that of the supply from the clock edge to the end of the window, less leakage and, for the rising capture, the charge put on the load.
   * - Clear
     - ``clear``, 7 x 7 over RB slew and load, Q falling from 1, one timing group per mode with its ``when``. The clock level is a side state where the enable is high, and the slower level is taken. In sleep EN holds the internal clock low, so the clock is no side state there (the two levels gave the same delay to 0.01 %).
   * - Setup, hold
     - D and SB against the rising clock, rise and fall, 3 x 3 over the constrained pin's slew and the clock's (0.0186, 0.3294 and 1.263 ns). A setup passes when the new level is captured, a hold when the old one is, judged by where Q ends 2.5 ns after the clock edge. An enable that falls passes its setup when IQ is kept and its hold when D is captured. Each D hold is the later of two searches at every point. In the first IQ already holds the level that D has across the edge. In the second IQ holds the other level and D takes the level of the edge 3 ns before it (``settled_before``), as in a path that changes every cycle, so the slave must switch. The SB tables start with S at 0 and, for a rising SB, with SB low across the earlier edge, so the master is powered down (architecture, section Flip-flop). The SB tables capture D = 1 from IQ = 0 only, and a capture of 0 can need a longer rising SB setup (L13).
   * - Recovery, removal
     - RB rising against the rising clock, with D high: recovery passes when the edge captures, removal when it does not.
   * - Minimum pulse width
     - A clock high pulse must capture, a clock low pulse between two edges must reload the master, an RB low pulse must clear. Each is searched for both captured levels and the wider is taken. A pulse narrower than its own ramp never reaches the other rail, so the least width tried is the ramp (1/0.6 of the slew), as in the kit's tables.
   * - Pin capacitance, energy
     - Each input rises and falls once per slew while Q keeps its level, in each stored state that leaves Q alone, and the greater figure is taken. S moves with SB low and SB with S low, one pin at a time.
   * - Leakage
     - Every legal state of CLK, D, RB, S and SB, with Q = 0 and Q = 1 where RB is high: 36 states. S and SB both high is left out. Each state is held for 10 ms under gear, with a powered-down master starting from its last powered levels as after a sleep entry, and every source's mean power over the last 200 us is the figure. The storage nodes must keep their levels within 10 % of the supply, and the power halfway through the hold must agree within 1 %.

The searches are the costly part. Each searched table runs in one ngspice process. A point's search starts from the plane through its three searched neighbours (the first row and column from their line), tries the seed, then moves the other end of a 10 ps bracket outward, doubling, until it holds a pass and a fail, and halves it to 1.25 ps, below the 2 ps within which a table must re-simulate. These are capture boundaries. Near them clock to Q is longer than its table, so a path that starts at a flip-flop whose input only just meets one of them needs that margin. A seed within the bracket takes five runs. The table takes the passing end. A search that finds no pass and fail within eight doublings, or loses a measure, fails the characterisation.

A setup and the hold from the same starting state watch the same move with the pass turned round, and so do the recovery and the removal. The second of each pair is therefore read from the first's runs: its least passing offset lies between the two ends of the first's last bracket turned round, and the failing end, turned round, is taken. In a setup or recovery run the time before the first moving edge is cut to the lead of 0.3 ns, because nothing moves in it.

Every constraint and pulse-width search starts from the levels that a clock edge one cycle earlier leaves on every node of the cell. After any clock edge the series nodes of the clocked inverters hold other levels than at the operating point for tens of ns, and the capture boundaries depend on them. A start process therefore runs before each searched table. For each clock slew of a constraint table, and each slew of a pulse-width table, it starts from ``.ic`` on the stored state and holds the clock high for 3 ns (``settle``) with ramps of that slew, with D at IQ so that the edge keeps IQ. D moves to where the search starts 1.5 ns after the clock has fallen, and every node is read 1.5 ns after D has settled. The other pins keep the levels of the search, so a rising SB and a recovery see the earlier edge with SB or RB low, as after a sleep or a reset. The storage nodes must be within 10 % of the supply of their levels, or the characterisation fails. The search process sets every node through ``.ic`` from a parameter of its own, and it moves to the next slew's levels with ``alterparam`` and ``reset``.

Searches take steps of at most 10 ps (``search_step``), because a boundary is decided by how far the master and the slave have moved at the clock edge, which coarse steps misjudge. In one-off runs of the flip-flop's search and start processes at both corners with ``search_step`` set to 0.0025 ns, no entry at 10 ps lay more than one resolution step (1.25 ps) from its value at 2.5 ps, and 32 of the 162 entries lay one step away. The failing ends that the mirrored tables read did the same. In earlier one-off runs from the operating point, entries at 0.1 ns steps lay up to 16.25 ps from those at 2.5 ps.

The leakage is read from a held transient, not ``.op``. From the node levels after a 1 ms hold ``.op`` did not converge directly in 9 of 72 states, and the stepping that ngspice then falls back on lost the stored state. Where ``.op`` did converge, it agreed with a 10 ms hold to four digits in a one-off comparison (typical corner, state ``!CLK & !D & RB & !S & !SB & !Q``, 281.087 pA from VDD both ways). In one-off holds a free start of the master settled at another level in one state (320 pW against 226 pW, typical corner, asleep with Q = 0), so the hold starts the master from its powered levels.

The D setup and hold tables are also checked against a deck with a stimulus of its own, ``benches/ssk_dffr_x1_data.sp``, which ``test_setup_after_an_earlier_edge_within_the_limit`` and ``test_hold_from_the_other_stored_level_within_the_limit`` run on the extracted cell at both corners. A rising edge 6 ns before the measured one stores one level in Q, and the clock falls 4 ns before it. For a setup, D leaves that level at the setup offset before the measured edge. For a hold, D leaves it 3 ns before the edge and comes back at the hold offset after it. CLK and D have straight ramps at a slew of 0.3294 ns, and Q has 1 fF. The edge captures when Q ends within 10 % of the supply of the level that D had across it, 2.5 ns after the edge. Each sense runs at the middle entry of the committed Liberty less and plus the limit of the specification (5 % or 2 ps, whichever is larger). The first run must miss the capture and the second must make it, which places the cell's own boundary within that limit of the table.

Second source
-------------

``make kitcompare`` extracts the kit's ``sg13g2_inv_1`` with ``signoff extract``, characterises it with the same code and settings, and compares one delay point (input slew 0.0966 ns, load 0.0234 pF) and the leakage of each input state with the kit's Liberty at both corners. A delay more than 10 % or a leakage more than a factor of 1.35 from the kit's is a miss, and every miss must stand in ``signoff/pending`` as ``plan:second_source:ITEM``. The comparison fails when a miss is not listed or a listed item no longer misses.

The figures below are from ``make kitcompare`` in ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Item
     - Ours
     - Kit
     - Difference
     - Limit
     - Verdict
   * - typ_1p20V_25C tpLH (ps)
     - 115.4
     - 127.4
     - -9.4 %
     - 10 %
     - within
   * - typ_1p20V_25C tpHL (ps)
     - 103.0
     - 117.8
     - -12.6 %
     - 10 %
     - miss
   * - typ_1p20V_25C leakage, A = 0 (pW)
     - 37.48
     - 43.54
     - x 0.86
     - x 1.35
     - within
   * - typ_1p20V_25C leakage, A = 1 (pW)
     - 78.51
     - 82.47
     - x 0.95
     - x 1.35
     - within
   * - slow_1p08V_125C tpLH (ps)
     - 159.4
     - 172.2
     - -7.4 %
     - 10 %
     - within
   * - slow_1p08V_125C tpHL (ps)
     - 143.8
     - 162.2
     - -11.4 %
     - 10 %
     - miss
   * - slow_1p08V_125C leakage, A = 0 (pW)
     - 131.9
     - 135.3
     - x 0.98
     - x 1.35
     - within
   * - slow_1p08V_125C leakage, A = 1 (pW)
     - 475.0
     - 477.8
     - x 0.99
     - x 1.35
     - within

Leakage agrees in both states at both corners. The kit's two states differ by a factor of 1.9 at the typical corner, so a swapped state would show as a miss.

Both falling delays miss. Over the whole table, our delays of ``sg13g2_inv_1`` lie within 1 % of the kit's for the fastest input into the heaviest load, and 9 % to 13 % below them where the input and output slews are alike. A one-off ngspice probe at the typical corner (decks not committed) drove A through a kit ``sg13g2_inv_1`` with a shunt capacitor chosen so that the 20 % to 80 % slew at A equals the index slew. With that edge the delays came within 1 % of the kit's at three grid points.

.. list-table::
   :header-rows: 1
   :widths: 28 24 12 12 12 12

   * - Grid point
     - Input edge
     - tpLH (ps)
     - tpHL (ps)
     - Kit tpLH (ps)
     - Kit tpHL (ps)
   * - 0.0966 ns, 0.0234 pF
     - straight ramp
     - 115.4
     - 103.0
     - 127.4
     - 117.8
   * - 0.0966 ns, 0.0234 pF
     - inverter with shunt C
     - 126.3
     - 116.7
     - 127.4
     - 117.8
   * - 0.3294 ns, 0.0648 pF
     - straight ramp
     - 331.3
     - 300.6
     - 363.3
     - 337.3
   * - 0.3294 ns, 0.0648 pF
     - inverter with shunt C
     - 360.6
     - 334.5
     - 363.3
     - 337.3
   * - 0.0186 ns, 0.3 pF
     - straight ramp
     - 843.5
     - 673.8
     - 849.5
     - 682.4
   * - 0.0186 ns, 0.3 pF
     - inverter with shunt C
     - 847.0
     - 679.6
     - 849.5
     - 682.4

The kit's tables therefore follow an inverter-shaped input edge, which starts fast and has a slow tail, while this library uses the straight ramp that sign-off simulates again. The comparison keeps the straight ramp, so the two misses stay listed (row K1 of the design review). The same probe found a residual of about 6 % at the slowest input into the smallest load (2.5074 ns, 0.001 pF) that the input edge does not explain. That point is not one of the compared items.

VBB_INV_X1 beside SSK_INV_X1
----------------------------

VBB_INV_X1 moves the sleep devices to the output-side halves and puts MP2 in a pocket on XP. Its area is 29.030 um2 against 18.144 um2 (1.6 times), from the LEF views. The leakage below was written by ``make characterise`` from the extracted netlists, in the ``.ci/run`` on a clean clone of the commit that added VBB_INV_X1. It is in pW and covers every source, as in the Liberty files.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Corner and state
     - Mode
     - SSK_INV_X1
     - VBB_INV_X1
     - VBB / SSK
   * - typ_1p20V_25C, A = 0
     - active
     - 41.2
     - 32.1
     - 0.78
   * - typ_1p20V_25C, A = 1
     - active
     - 65.7
     - 53.1
     - 0.81
   * - typ_1p20V_25C, A = 0
     - sleep
     - 19.6
     - 19.1
     - 0.97
   * - typ_1p20V_25C, A = 1
     - sleep
     - 30.9
     - 28.1
     - 0.91
   * - slow_1p08V_125C, A = 0
     - active
     - 57.6
     - 52.5
     - 0.91
   * - slow_1p08V_125C, A = 1
     - active
     - 238
     - 311
     - 1.30
   * - slow_1p08V_125C, A = 0
     - sleep
     - 25.7
     - 20.8
     - 0.81
   * - slow_1p08V_125C, A = 1
     - sleep
     - 150
     - 152
     - 1.01

In sleep VBB_INV_X1 leaks between 19 % less and 1 % more than SSK_INV_X1, and in active mode with A = 1 at the slow corner it leaks 30 % more. The architecture's pre-study expected about 15 % less sleep leakage at tt and 125 C from schematic netlists. Neither corner here is that one, and the inverter study, which is to break the leakage down by device and source, is not built yet (``plan:study:*`` in the pending list).

Run cost
--------

The characterisation of the whole library at both corners is 214 ngspice processes, of which the flip-flop's are 198, 26 of them start processes. In the characterisation run that wrote the committed views (8 workers), they took 58.4 CPU minutes and 460 s of wall time, past the budget of 30 CPU minutes, most of it in the searches at steps of 10 ps. The start process of the typical D setup rise table took 5.3 CPU seconds in a run of its own. The overrun stands in ``signoff/pending`` as ``plan:budget:characterisation``. The flip-flop's constraint searches took 8.2 runs a searched point at the typical corner and 8.6 at the slow corner, and its pulse-width searches 4.1 and 8.1. The characteriser prints its use against the budget and the time that it implies on 2 cores, and fails above the budget unless the overrun is listed in ``signoff/pending``. The CI log gives the figures of its own run.
