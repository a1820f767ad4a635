Row template
============

Every SSVBB cell is drawn on one row template. Its values live in ``rules/template.toml`` and are read through the loader in ``ssvbb/template.py``, which every generator uses. No generator keeps its own copy of a value. Rule names on this page are those of the SG13G2 layout rules.

Row
---

The row is 7.56 um high, which is 18 Metal1 pitches and twice the 3.78 um row of the kit's own cells. VSS runs along the bottom edge and VDD along the top, and rows are flipped about their rails in the usual way.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Height
     - 7.56 um (18 x 0.42 um)
   * - Site
     - ``ssvbb_site``, 0.48 um wide (one Metal2 pitch), symmetry Y
   * - Rails
     - Metal1, 0.30 um wide, centred on y = 0 (VSS) and y = 7.56 um (VDD)
   * - Metal1 tracks
     - horizontal, at y = k x 0.42 um (k = 0 to 18)
   * - Metal2 tracks
     - vertical, at x = 0.24 + n x 0.48 um
   * - Signal pins
     - Metal1, on crossings of Metal1 and Metal2 tracks
   * - SB track
     - track 2, y = 0.84 um
   * - S track
     - track 16, y = 6.72 um
   * - Sleep pin ends
     - 0.09 um inside each cell side
   * - Gate length
     - 0.13 um
   * - Device column pitch
     - 0.51 um
   * - Folding
     - PMOS wider than 0.80 um and NMOS wider than 0.50 um must be split into fingers in the schematic, and the generator refuses a wider device
   * - Narrowest device
     - 0.30 um (one contact with Cnt.c)

The rails are kept at 0.30 um because M1.e (0.22 um) applies only to lines wider than 0.30 um. At this width the first track keeps 0.19 um from the rail edge, which meets M1.b (0.18 um).

Bands
-----

Devices, wells and implants sit in horizontal bands at fixed heights, so abutted cells and flipped rows merge them without notches. All values are in um from the VSS rail centre.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Band
     - Bottom
     - Top
     - Layer
   * - VSS contact zone
     - 0.335
     - 0.635
     - Activ
   * - NMOS
     - 1.10
     - 1.60
     - Activ
   * - NMOS band Metal1
     - 1.125
     - 
     - Metal1
   * - Substrate guard ring
     - 1.93
     - 2.13
     - Activ, pSD
   * - NWell pocket
     - 2.37
     - 3.55
     - NWell
   * - Row NWell
     - 5.35
     - 7.87
     - NWell
   * - PMOS implant
     - 5.36
     - 6.76
     - pSD
   * - PMOS
     - 5.66
     - 6.46
     - Activ
   * - PMOS band Metal1
     - 
     - 6.435
     - Metal1
   * - VDD contact zone
     - 6.925
     - 7.225
     - Activ

The row NWell spans the full width of every cell and runs 0.31 um past the VDD rail, so it merges across abutted cells and with the row flipped about VDD. The pSD band encloses the PMOS gates by pSD.i (0.30 um) and stays inside the row NWell.

Pockets are placed only in the pocket band and stay at least 0.90 um from each cell side, so the pockets of two abutted cells are NW.b1 (1.80 um) apart. Each pocket has its own tie to the stack node XP, and the guard ring band below it holds the substrate ring.

Height
------

``required_height()`` in the loader derives the least height from the band stack, starting at the SB track and ending at the VDD rail. The half wire is M1.a / 2 = 0.08 um.

.. list-table::
   :header-rows: 1
   :widths: 34 36 15 15

   * - Step
     - Rule
     - Adds (um)
     - y (um)
   * - SB track
     - track 2 of 0.42 um
     - 0.84
     - 0.84
   * - NMOS band bottom
     - half wire and M1.b
     - 0.26
     - 1.10
   * - NMOS band top
     - NMOS fold width
     - 0.50
     - 1.60
   * - Guard ring bottom
     - pSD.j (0.30) and pSD.c1 (0.03)
     - 0.33
     - 1.93
   * - Guard ring top
     - ring width, at least Act.a
     - 0.20
     - 2.13
   * - Pocket bottom
     - NW.f to the guard ring
     - 0.24
     - 2.37
   * - Pocket top
     - 0.56 um pocket PMOS and 2 x NW.c
     - 1.18
     - 3.55
   * - Row NWell bottom
     - NW.b1 between pocket and row NWell
     - 1.80
     - 5.35
   * - PMOS band bottom
     - NW.c
     - 0.31
     - 5.66
   * - PMOS band top
     - PMOS fold width
     - 0.80
     - 6.46
   * - S track
     - M1.b and half wire
     - 0.26
     - 6.72
   * - VDD rail
     - S track mirrors SB, two pitches from the rail
     - 0.84
     - 7.56

NW.d (0.31 um from the NMOS band) would place the pocket at 1.91 um, so NW.f from the guard ring sets the pocket bottom. The sum is 7.56 um, which is exactly 18 pitches, so no rounding is needed. The next lower multiple of 0.42 um (7.14 um) does not hold the bands.

The SSVBB architecture expected about 6.30 um. The difference comes from the sleep tracks. S and SB are the second Metal1 tracks from each rail, and the rail-side diffusion of every sleep cell must pass under them to reach its rail. The stack therefore carries two track pitches at each end, together with the track clearance of the device bands.

Sleep tracks and contact zones
------------------------------

Sleep cells draw S and SB as full-width Metal1 pins along tracks 16 and 2. Each pin ends 0.09 um (half of M1.b) inside each cell side, so the pins of two abutted cells are 0.18 um apart and stay separate nets. Abutted cells often hang on different branches of the S and SB buffer tree, and only the router joins them. Cells without sleep pins leave both tracks empty.

Because the pins are full width, no Metal1 crosses a sleep track inside a cell. The gates of the sleep devices run in poly to their track and are contacted there. The rail-side diffusion (the sources on VDD and VSS) continues in Activ under the track to a contact zone between the track and the rail, where a contact and a short Metal1 stub join it to the rail.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - VSS side
     - VDD side
   * - Contact zone Activ
     - 0.335 to 0.635 um
     - 6.925 to 7.225 um
   * - Distance from rail centre
     - 0.335 um
     - 0.335 um
   * - Zone height
     - 0.30 um (Cnt.a and 2 x Cnt.c)
     - 0.30 um
   * - Diffusion type
     - N+ (sources), P+ (substrate ties)
     - P+ (sources), N+ (NWell ties)

The zone starts 0.335 um from the rail centre because of pSD.b. P+ Activ in the VDD zone takes 0.18 um of pSD (pSD.c), so its pSD stops 0.155 um from the rail centre, and the pSD of the row flipped about that rail is 0.31 um away. This distance also keeps the Activ of mirrored rows apart. The VSS side uses the same distance. The P+ source diffusion that runs up to the VDD zone carries its own pSD from the pSD band over the zone, so the implant edge leaves the band at these columns.

The Metal1 stub over a zone contact takes its M1.c1 endcaps (0.05 um) to the left and right and none towards the sleep track. An endcap towards the track would leave 0.145 um to the track edge, which breaks M1.b. Without it the gap is 0.195 um.

Tracks 1 and 17 lie over the contact zones, so they are blocked wherever a cell has a zone stub.

Pin access
----------

The router lands on a Metal1 pin with the kit's Via1. The cut is 0.19 um square (V1.a), and its Metal1 pad is 0.29 x 0.21 um, with the V1.c1 endcaps (0.05 um) on two opposite sides and V1.c (0.01 um) on the others. The pad may be turned either way. On a sleep track it stands 0.025 um past each edge of the 0.16 um wire, so band Metal1 keeps 0.285 um (M1.b and half the pad's short side) from each sleep-track centre. It ends at 6.435 um below S and starts at 1.125 um above SB. The Activ bands do not move, so the generator cuts the Metal1 of the device PCells and its own column wires back to these lines.

The cut takes the endcap of any contact that the PCell places 0.07 um (Cnt.c) from the band edge, as it does with the outer contact of every device with two contacts. Such a contact gets its M1.c1 endcaps to the left and right instead. The Metal1 stub over a rail column first grows away from the track as far as the row's diffusion reaches and is then widened for M1.d (0.09 um2). Over a 0.37 um NMOS it is 0.345 um tall after the cut and 0.27 um wide. The generator stops on a stub under M1.a or one that would come within M1.b of its neighbours, and on any device narrower than 0.30 um (Cnt.a and twice Cnt.c), for which the PCell moves its contacts out of the column positions that the generator assumes.

The zone stubs stay where they are, and a horizontal pad on a sleep track fits between two of them. The vertical pad reaches 0.145 um from the track centre, so it fits on a sleep track only where neither band Metal1 nor a zone stub stands beside it. In VBB_INV_X1 that is the case at both ends of the cell, beyond the PMOS row.

A Via1 site is a crossing of a Metal1 and a Metal2 track that lies on a pin, where the pad in at least one orientation keeps M1.b from all other Metal1 of the cell and leaves no notch under M1.b with its own net. The pad also keeps 0.09 um from each cell side. Every Metal1 of a cell other than the rails keeps the same 0.09 um (the sleep pin end), so a pad and the Metal1 of an abutted cell are at least M1.b apart. ``ssvbb.access`` finds the sites of every pin except the rails, which the power grid reaches. The build prints their number per pin and stops on a cell with a pin that has none. The datasheets give the same numbers.

Sites are found one at a time, but the router must reach every pin of a cell at once. The generator therefore also looks for a pattern, one site and orientation on each pin, in which the pads keep M1.b from each other, the cuts keep V1.b (0.22 um) and the Metal2 stubs keep M2.b (0.21 um). It stops on a cell without one. A vertical pad one track below S, for example, stands 0.17 um from a horizontal pad on S, and two vias on one Metal2 track 0.42 um apart overlap in Metal2. The search stops after 20000 combinations.

The Metal1 piece of a gate pin reaches from its contact to the next track crossing above or below where that is free, and the stub from a diffusion net to its track crossing is filled out to a second crossing where there is room, so that most signal pins offer two sites.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell
     - A
     - S
     - SB
     - Y
   * - SSK_INV_X1
     - 2
     - 3 of 5
     - 3 of 5
     - 2
   * - VBB_INV_X1
     - 2
     - 7 of 8
     - 4 of 8
     - 3

The counts are those printed by ``make build`` and held by ``tests/test_access.py``. On a sleep pin the second figure is the number of Metal2 tracks that cross it. TAP, FILL1 and FILL2 have only rails. The counts hold for Metal2 tracks at 0.24 um plus a multiple of 0.48 um from each row's origin, as the template sets them. The kit's own track files put Metal2 at an offset of 0, where every crossing falls on a cell side, so the generated OpenROAD platform (``ssvbb.platform``) writes the template's offset from the first row's origin.

``make viacheck`` (``ssvbb.viacheck``) checks the sites with the kit's KLayout DRC deck. It places the kit's Via1, with its pad and a vertical Metal2 stub of 0.20 x 0.72 um (the least Metal2 area, Mn.d), on every site in every orientation that fits. The vias of one cell copy stand at least two Metal2 or three Metal1 pitches apart, further copies take the rest, and one more copy holds the cell's pattern. Each copy stands in a row of TAP, neighbour, copy, neighbour and TAP, once for every cell of the library as the neighbour, with the neighbours and the copy each as drawn and mirrored. Where such a row would put its TAPs further apart than the TAP pitch, the neighbour stands on one side at a time, and two cells that are each wider than half the TAP pitch are never placed side by side, because a block puts a TAP between them. A via more than 1 um from both sides of its cell meets nothing of a neighbour, whose Metal1 keeps 0.09 um from its own side and which carries no via or Metal2, so such vias stand in one row of TAP, copy and TAP. The rows abut, and every second one is flipped about its rails as in a block. The deck runs with its density rules off, since density is a block figure, and the check requires the deck's result to list the Metal1, Via1 and Metal2 rules that a via can break.

The check then places one via on each crossing of a pin in each orientation that the generator refused, one via to a row of TAP, the cell, the copy, the cell mirrored and TAP, and the deck must report a Metal1, Via1 or Metal2 rule in every row. A cell too wide for three copies within the TAP pitch stands alone between its TAPs. A report of any other rule in these rows stops the check, because a row that is not clean without its via would report for another reason. For each via taken alone, the deck and the generator thus agree on every crossing. ``tests/test_viacheck.py`` runs the same two layouts and requires the same results. It also draws the cells with the band Metal1 reaching 0.26 um from the track centres, as it did before the cut, and places the sites of the committed cells on them one via to a row. The deck must then report exactly the rows whose via those cells refuse, which are vias on S and SB.

Routing channel
---------------

In a cell without a pocket, the band between the NMOS and PMOS rows is a routing channel for every net other than the rails. The cell is drawn in poly and Metal1 alone, as the kit's own flip-flop is, and leaves Metal2 to the router. ``ssvbb.channel`` routes the channel on a grid of two layers, and the generator draws the result.

The grid columns are the contact columns and gate positions of the rows, 0.255 um apart (half the column pitch of 0.51 um), and reach into the cell's margins as far as a layer change still keeps 0.09 um from the cell side. The grid rows are the Metal1 tracks, 0.42 um apart. A node may carry a wire where Metal1 on it keeps M1.b from all Metal1 of the rows and poly keeps Gat.b from all poly and Gat.d from Activ. A layer change also needs its contact 0.14 um from Activ. Over the 0.30 um devices of SSK_DFFR_X1, Metal1 may use tracks 4 to 14 (1.68 to 5.88 um) and poly, which must keep Gat.b from the gate end caps, tracks 5 to 13. The Metal1 stub over a rail column grows only as far as its neighbouring devices reach, so that one wide device does not close a track across the whole cell.

Every terminal enters the channel in its own column, a diffusion column in Metal1 and a gate in poly, straight from its row. Its entry is the first node outside its own device that clears every other shape, and no other net may use that column between the row and the entry or stand beside it. Wires run along the tracks and between tracks in the columns, in Metal1 (0.16 um) or poly (0.13 um). A layer change is a contact with a poly pad of 0.30 um (Cnt.d on each side) and a Metal1 piece of 0.26 x 0.16 um, whose M1.c1 endcaps lie along the track.

A node or wire of one net closes the same layer to every other net at that node and at both neighbouring columns, because two wires 0.255 um apart leave 0.095 um of Metal1 or 0.125 um of poly. Layer changes of two nets may not stand on neighbouring tracks of one column or on the diagonal, where their pads would be 0.12 um apart, and no two layer changes stand in neighbouring columns (Cnt.b). Wires of different layers cross freely. Where two terminals of one net stand straight above each other, one line joins them before anything else is routed, from left to right. A line is laid only if every net with a terminal within four columns of it can still reach its other terminals, and a pin node where it needs one, past the lines and entries already held. Otherwise the two terminals are routed with the rest, because a held line beside a gate column can wall the gate in between a Metal1 line on one side and a poly line on the other (design review, E1).

The other nets are routed by negotiated congestion. Each net is grown from its first terminal by a shortest-path search, in which a poly step costs twice a Metal1 step and a layer change six steps. In the first pass nets may share a node at a price. After every pass the price rises by a factor of 1.2 and each node still shared becomes dearer for good, until no node is shared. A net that cannot reach a terminal at all, or that still shares a node after 100 passes, stops the generator with its name, its terminals and the channel's tracks. The stick analysis also lists the vertical constraints of the rows (a PMOS terminal over an NMOS terminal of another net in one column) and names any cycle among them in that message.

With one metal, a net that joins the two rows closes its layer across the channel wherever its two halves stand in one column. Another net passes such a line only by changing layer, and a layer change needs free Metal1 and free poly in both neighbouring columns. A Metal1 line and a poly line that a net must cross therefore have to stand four columns (1.02 um) apart. The stages of SSK_DFFR_X1 leave the PMOS row with their output at the left end and the NMOS row with their output at the right end, so no output is a straight line, and other nets change track in poly at the sleep devices, whose gates leave the channel free.

Pins lie on the track crossings of their Metal1, and every pin must offer a legal Via1 site (section Pin access). A pin net therefore holds a bar round one Metal1 node, 0.29 um tall and at least 0.32 um long for M1.d, which holds the upright Via1 pad over a Metal2 crossing. The bar keeps within 0.25 um of its node, and the net takes both neighbouring nodes of its track, so every other net stays three columns away. Bars of two nets on neighbouring tracks stand at least four columns apart, because they are taller than a wire. Where a wire of the pin net turns up or down two columns from the bar, the gap between the bar's end and that wire is filled on the side of the turn. S and SB keep their tracks. Where SB also drives a gate in the PMOS row, as in the SB latch of SSK_DFFR_X1, those gates and the NMOS gates straight below them join in the channel, and the nearest other NMOS gate on SB runs both to the SB track and into the channel. A gate of S or SB between two rail strips, such as the sleep header of SSK_DFFR_X1 between its VDD and VVDD columns, has no room for its contact on the track, because the contact must keep 0.14 um from both strips. It joins the nearest free gate of its net in the same way.

A node between two series devices lives in their shared diffusion. Its contacts and Metal1 are removed, because the lone Metal1 would fall under M1.d. Vertical wires of one net in neighbouring columns are filled between, to leave no hole under the spacing rules. Where a pad's own poly turns up or down in the next column, the gap between the pad and that wire is filled on the side of the turn only. A fill over the whole pad height would come 0.177 um from the fill of another net's pad on the neighbouring track (E5).

Virtual rails
-------------

A cell with power-gated stages names its virtual rails in the stick (``straps``), VVDD beside the VDD rail and VVSS beside the VSS rail. Their diffusion columns are drawn as rail columns are, running under the sleep track to a contact in the contact zone, and one Metal1 strap joins the contacts along the zone, so the virtual rails never enter the channel. The strap stands M1.b from the rail and 0.285 um from the sleep track's centre, like the band Metal1, so that the track keeps its Via1 sites between the strap's contacts. The generator stops if Metal1 of another net, such as a rail column's contact, stands within M1.b of the strap, which happens when a rail column of the same row lies between two columns of the virtual rail.

Devices of different widths cannot share a diffusion column. The PCells' contacts would overlap into a contact bar, and the narrower device's gate would come 0.04 um from the wider device's Activ (Gat.d). The generator stops on such a stick, and a break must separate the two devices (E4).

Ties and taps
-------------

Ties are drawn by the generator from Activ, Cont, Metal1 and NWell or pSD, in the contact zones. The kit's ``ntap1`` and ``ptap1`` PCells are not used, because ``ntap1`` carries nBuLay (NBL.c to NBL.f) and both have a 0.78 um minimum.

Cells are tapless. TAP is two sites (0.96 um) wide and ties the row NWell to VDD in the VDD zone and the substrate to VSS in the VSS zone. LU.a and LU.b require every device to lie within 20 um of a tie of its own well, so TAP cells are placed at most 38 um apart. A device at a row end must also lie within 20 um of a TAP.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Tie
     - Activ
     - Rule
   * - NWell tie (TAP, VDD)
     - N+ in the row NWell
     - NW.e 0.24 um
   * - Substrate tie (TAP, VSS)
     - P+ in pSD
     - pSD.c1 0.03 um
   * - Pocket tie (VBB cells, XP)
     - N+ in the pocket
     - NW.e 0.24 um
   * - Guard ring (VBB cells, VSS)
     - P+ in pSD
     - NW.f 0.24 um to the pocket

The row NWell and the pSD band run the full width of every cell, but PMOS Activ may stand 0.285 um from a cell side, which is less than NW.c (0.31 um). The cells therefore rely on their neighbours, or on FILL1 (one site) and FILL2 (two sites), for the continuity of the row NWell. Every gap of a placed row is filled with these cells, which carry the rails, the row NWell and the pSD band and contain no devices, and a TAP is placed at each row end.

Pocket cells
------------

VBB_INV_X1 is the first cell with an NWell pocket. Its stick names the pocket device (``pockets``) and the pocket tie, and the generator draws everything else. The pocket PMOS stands under the row PMOS that has the same two diffusion nets, so both of its columns drop straight down from the PMOS row. In VBB_INV_X1 that is MP2 under MPS, with XP on the left and Y on the right. The tie stands one column pitch to the left of MP2, which puts it under the VDD column of MP1 and leaves Act.b (0.21 um) to the P+ diffusion of MP2. The generator refuses a tie nearer than that, a stick with no pocket tie or with two, and pocket devices whose bodies are on different nets.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Drawn
     - Rule
   * - Pocket NWell
     - tie Activ less 0.24 um to MP2 Activ plus 0.31 um, over the pocket band
     - NW.e, NW.c
   * - Pocket PMOS Activ
     - 2.68 to 3.24 um
     - NW.c from the band edges
   * - Pocket tie
     - N+ Activ 0.30 um wide, as tall as MP2 and at least 0.41 um, one contact
     - Act.d, Act.b and pSD.d1 (0.03 um) to MP2
   * - Ring strip
     - P+ Activ in the guard ring band, 0.24 um below the pocket
     - NW.f
   * - Ring sides
     - P+ Activ 0.25 um wide, 0.24 um from each pocket side, up to the pocket top
     - NW.f, pSD.a
   * - Ring implant
     - pSD 0.03 um round the Activ, the strip's grown upward to 0.31 um
     - pSD.c1, pSD.a
   * - Ring tie to VSS
     - the left side continues in P+ Activ under the SB track to a contact in the VSS zone
     - pSD.d (0.18 um) to the NMOS diffusion

The implant of MP2 must reach 0.30 um beyond its gate (pSD.i), which brings it within 0.22 um of the ring's implant, under pSD.b (0.31 um). The two implants are therefore drawn as one piece, joined between the ring strip and the pocket. The strip's own implant at pSD.c1 round a 0.20 um strip would be 0.26 um wide, under pSD.a, so it grows upward to 0.31 um. The pocket stays 0.90 um or more from each cell side. In VBB_INV_X1 the margins are 0.935 um on the left and 1.035 um on the right.

The ring is open at the top, because every wire that enters the pocket comes from the PMOS row. XP and Y drop in Metal1 from the PMOS row, and the gate net A comes in poly. A poly line across the ring would make a device on its P+ Activ, so the A gates of the NMOS row are joined just above their end caps and run in poly round the right side of the ring. There the poly turns up to a horizontal on a track between the pocket and the PMOS row, from which it drops into MP1 and rises into MP2. The A pin is a poly contact on that horizontal.

The NMOS row of VBB_INV_X1 reads Y, MNS, XN, MN1, VSS, a break, XN, MN2, Y from left to right. XN has three device ends and therefore two columns. With Y between them, as in SSK_INV_X1, XN could not be joined in Metal1, because Y must leave upward and the full-width SB track closes the way below. With Y at both ends, XN joins on the first channel above the row, over the VSS column, whose diffusion leaves downward under the SB track. Y joins on the second channel, into which the Y column of the pocket drops.

A pocket cell has no tie of its own for the row NWell, and its PMOS bodies lie on two nets (VDD and XP). The row NWell therefore carries a pin on NWell.pin (31/2) labelled VDD, the net that a TAP ties it to in the row. The pin serves the LEF view and the cell's own LVS. In a routed block only the TAP's tie joins the well to VDD, and the routed LVS of sign-off fails on a block whose TAP lacks its NWell tie (planted fault ``tap_without_nwell_tie``).

Loader checks
-------------

``load()`` stops with ``TemplateError`` when the rule file is missing or is not TOML, when a section or key is missing or unknown, when a value has the wrong type or is negative, and when a range is empty or reversed. It also rejects values that break the kit's rules or the relations of the template.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Relation
     - Rule
   * - Every value on the 5 nm grid
     - manufacturing grid
   * - Height a multiple of 0.42 um and above 3.78 um
     - Metal1 pitch, kit row height
   * - Height at least ``required_height()`` and the least such multiple
     - band stack
   * - Site width a multiple of the Metal2 pitch
     - Metal2 pitch
   * - Sleep tracks inside the row, S mirroring SB
     - template
   * - Sleep pin ends at least half of M1.b
     - M1.b
   * - Rail width from 0.16 um to 0.30 um
     - M1.a, M1.e
   * - Contact zone far enough from the rail centre
     - pSD.b, pSD.c
   * - Contact zone holds a contact
     - Cnt.a, Cnt.c
   * - Zone Metal1 clear of the sleep tracks
     - M1.b
   * - NMOS band clear of the SB track, at least the fold width
     - M1.b
   * - Guard ring clear of the NMOS gates, at least Act.a wide
     - pSD.j, pSD.c1, Act.a
   * - Pocket band clear of guard ring and NMOS band
     - NW.f, NW.d
   * - Pocket band holds its PMOS
     - NW.a, NW.c
   * - Pocket band at least 1.80 um from the row NWell
     - NW.b1
   * - Pocket clearance from the cell side at least half of NW.b1
     - NW.b1
   * - Pocket clearance holds the substrate ring and half of pSD.b
     - NW.f, pSD.a, pSD.b
   * - PMOS band inside the row NWell, at least the fold width, clear of the S track
     - NW.c, M1.b
   * - Band Metal1 at least M1.b and half the Via1 pad from each sleep-track centre
     - M1.b, V1.a, V1.c
   * - Band Metal1 still reaching the outer contacts of both device bands
     - Cnt.c
   * - pSD band encloses the PMOS gates and stays inside the row NWell
     - pSD.i
   * - Row NWell encloses the NWell tie
     - NW.e
   * - TAP pitch at most twice the latch-up distance
     - LU.a, LU.b
