Primitives
==========

The cells below are built from YAML sizing records in ``records/`` by ``make``. Each is drawn with klayout.db and the kit's SG13_dev PCells, and its schematic netlist is written from the record by ``rfprimitives.netlist``, a path apart from the layout code. Every NMOS sits in an isolated well, every PMOS in an NWell inside an ntap ring and an outer ptap ring, and every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - cell
     - record kind
     - contents
   * - ``isolated_nmos``
     - ``isolated_nmos``
     - one sg13_lv_nmos of 6 fingers of 4 um, source on VSS, 1 mA
   * - ``mirror_1to5``
     - ``cascode_mirror``
     - 1:5 cascode mirror, 0.25 mA in, 1.25 mA out
   * - ``mirror_1to20``
     - ``cascode_mirror``
     - 1:20 cascode mirror, 0.25 mA in, 5 mA out, the driver's bias and M1 and M2 stacks
   * - ``reference_stack``
     - ``reference_stack``
     - the driver's reference stack, M_ref of 4 fingers under M_refcas of 2 fingers of 4 um and the bias rppd, 0.25 mA
   * - ``pair_m1``
     - ``common_centroid_pair``
     - the driver's M1 pair, sg13_lv_nmos, 20 units of 4 fingers of 4 um a side, 5 mA a side, sources on VSS
   * - ``pair_pmos``
     - ``common_centroid_pair``
     - sg13_lv_pmos pair, 2 units of 4 fingers of 2 um a side, 0.2 mA a side, common source a port
   * - ``m2_device``
     - ``output_device``
     - one sg13_lv_nmos of 40 fingers of 4 um, source on its own port, 5 mA, the driver's M2
   * - ``cap_dc_in``
     - ``cap_cmim_array``
     - 2 by 2 units of 9.6 um, 0.56 pF, the input DC block
   * - ``cap_dc_out``
     - ``cap_cmim_array``
     - 2 by 2 units of 7.26 um, 0.32 pF, the output DC block
   * - ``cap_bypass``
     - ``cap_cmim_array``
     - 2 by 2 units of 17.75 um, 1.9 pF, the bypass of each cascode gate
   * - ``cap_decap``
     - ``cap_cmim_array``
     - 4 by 6 units of 25.8 um, 24 pF, the supply decoupling, at least 20 pF at every corner
   * - ``res_input``
     - ``rppd_array``
     - two units of 2 by 2.65 um in parallel, 189 ohm, the input real part
   * - ``res_feedback``
     - ``rppd_array``
     - two units of 2 by 2.11 um in parallel, 154 ohm, the series resistor of the cascode feedback
   * - ``res_cascode_feed``
     - ``rppd_array``
     - two units of 2 by 11.3 um in series, 3 kohm, the feed of each cascode gate
   * - ``res_bias``
     - ``rppd_array``
     - one unit of 2 by 11.1 um, 1470 ohm, the bias resistor of the reference stack
   * - ``coil_input``
     - ``spiral_inductor``
     - inductor2, two turns 10 um wide, 1.30 nH, a half of the input coil
   * - ``coil_load``
     - ``spiral_inductor``
     - inductor2, two turns 10 um wide, 1.98 nH, a half of the load coil
   * - ``coil_load_ct``
     - ``spiral_inductor``
     - inductor3, four turns 7.5 um wide, 3.96 nH with its centre tap, the whole load coil
   * - ``coil_pair_test``
     - ``coil_pair``
     - coil_input and coil_load side by side at 300 um centres, a test cell for the coupling lines of Coupling

Guard ring
----------

A ring is four Activ segments, bottom and top at full width and left and right between them, with Metal1 over the same shapes and one row of 0.16 um contacts at the 0.34 um pitch of the kit's ptap1 and ntap1 cells. A ptap ring adds pSD 0.03 um around the Activ. No wire crosses a ring on Activ or Metal1. Rings are signed off only inside cells that hold a device, because a cell with no device in its schematic cannot pass LVS, and their closure is proven by the ring check.

Isolated NMOS well
------------------

The well is drawn around the box of everything else in the cell. Distances are from the outer edge of the inner ptap ring.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - layer
     - extent (um)
     - rule
   * - inner ptap ring, VSS
     - 0.40 wide, 0.60 clear of the content
     - pSD.j, Act.b
   * - NWell ring, VDD
     - 0.40 to 1.30
     - nmosi.c 0.39, nmosi.d 0.62
   * - ntap in the NWell ring
     - 0.64 to 1.06
     - NW.e 0.24
   * - nBuLay plate
     - to 1.30, flush with the NWell
     - nmosi.b 1.24
   * - outer ptap ring, VSS
     - 1.80 to 2.20
     - NBL.f 0.50, NW.f 0.24

The schematic carries no isolbox. Each NMOS body is the isolated p-well, which the inner ring ties to VSS, and the VSS bus of each cell runs out on Metal2 with Via1 rows onto both ptap rings.

Cascode current mirror
----------------------

Design
~~~~~~

The reference stack is M_ref under M_refcas. The reference current enters at IBIAS, which is the cascode gate voltage VCAS, and reaches the top of the stack, TOP, through one straight rppd. TOP drives the gates of M_ref and M1. The output stack is M1 under M2, with M2's gate on VCAS and its drain at OUT. The bias resistor and the saturation window it keeps are described in Mirror bias leg.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - port
     - use
   * - IBIAS
     - reference current in, VCAS
   * - OUT
     - output drain, held at VDD by the load in the driver
   * - VDD
     - NWell ring of the isolated well only
   * - VSS
     - sources, bodies, dummies and the rppd body

Record
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - field
     - mirror_1to5
     - mirror_1to20
     - meaning
   * - reference_current
     - 0.25 mA
     - 0.25 mA
     - current into IBIAS
   * - ratio
     - 5
     - 20
     - output to reference
   * - reference_units
     - 2
     - 1
     - units in M_ref and in M_refcas
   * - unit fingers, cascode_fingers
     - 1, 2
     - 3, 2
     - 4 um fingers at L = 0.13 um
   * - dummies
     - 1
     - 1
     - dummy units at each end of each row
   * - bias_resistor
     - 0.5 by 2.20 um
     - 0.5 by 2.62 um
     - rppd, width by length

Output units are ratio times reference units and are never given on their own. They split evenly on both sides of the reference, so the reader refuses an odd count. That is why the 1:5 mirror has two reference units and ten output units.

Layout
~~~~~~

The common-source row holds, from left to right, a dummy, the left half of M1, M_ref, the right half of M1 and a dummy. The common-gate row above holds the M2 halves, M_refcas and dummies in the same columns. A 2 um gap on each side of the reference column carries a Metal3 riser: TOP on the left, from the common-source gate strap up to the rppd, and VCAS on the right, from the common-gate gate strap up to the rppd. The rppd lies across the reference column above the OUT bus.

Each device's gates are joined by a poly bar with a contact over each gate and a Metal1 strap, below the common-source row and above the common-gate row. Source stripes of the common-source row drop on Metal2 stubs to the VSS bus, and the reference's stubs meet the bus under the VSS pin, so the output current along the bus adds no drop between the reference source and the port. The drains of the common-source row and the sources of the common-gate row meet on a Metal2 plate between the rows, one for the reference and one for each output half, and the two output plates are joined on Metal4 over the reference column. Drains of M2 rise on stubs to the OUT bus, and those of M_refcas to a short TOP strap below it. Dummies are covered by a Metal1 plate tied to the inner ptap ring.

Straps and stripes
~~~~~~~~~~~~~~~~~~

Every strap the generator draws is checked at build time against the current stated by the record, with the limits of the SG13G2 Process Specification, section 2.15. A PCell stripe of 0.16 um Metal1 carries at most 0.36 mA, and the busiest stripe of a device of ng fingers carrying I takes 2I/ng. Where a stripe would need more, the build stops, because the mirror has no room for Metal2 along its stripes. With Metal2 beside a stripe, the two metals share the current by their resistance per length, from the typical sheet resistances of section 2.13, and past the stripe's end the Metal2 line carries the whole stripe current alone.

.. list-table::
   :header-rows: 1
   :widths: 32 22 22 24

   * - strap of mirror_1to20
     - metal
     - width (um)
     - current (mA)
   * - VSS bus
     - Metal2
     - 2.63
     - 5.25
   * - OUT bus
     - Metal2
     - 2.50
     - 5.00
   * - X plate, each half
     - Metal2
     - 4.40
     - 2.50
   * - X bridge
     - Metal4
     - 1.30
     - 2.50
   * - TOP strap and risers
     - Metal2, Metal3
     - 0.50
     - 0.25
   * - PCell stripes, M1 halves
     - Metal1
     - 0.16
     - 0.167

Results
~~~~~~~

The figures below come from ``signoff run signoff/primitives.toml`` on commit 014bcb1, run by ``.ci/run`` in a clean clone beside the shared folder, on 2026-12-22. The ratio rows ran on the extracted netlists at the three corners, with 0.25 mA sunk into IBIAS and OUT held at VDD.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - figure
     - limit
     - tt
     - ss_hot_low
     - ff_cold_high
   * - mirror5.ratio_error_pct
     - at most 3
     - 2.06
     - 1.79
     - 1.95
   * - mirror20.ratio_error_pct
     - at most 3
     - 2.43
     - 2.19
     - 2.30

Every ratio deviation is positive. M1 runs about 30 mV higher in drain voltage than M_ref, because M2 has more drain-source voltage than M_refcas, and carries that much more current. The 1:20 mirror misses its own row with fast transistors at 85 C and 1.14 V, a crossing outside the three corners, and that case is listed in ``signoff/pending``.

The stretch row ``mirror_1to20_mismatch`` is missed. Over 40 mismatch samples at tt the signed deviation has a mean of 1.6 percent and a standard deviation of 3.3 percent, so the row's figure is 11.6 percent against 5. The spread is set by M_ref, three fingers of 4 um at 0.13 um, whose own mismatch the twenty output units cannot average out. Meeting 5 percent needs about four times the reference area at the same ratio, which would take M1 past the driver's 60 fingers, or a longer gate, which the driver's M1 cannot take. The row gates nothing and signoff prints it as missed in every run.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - cell
     - drc
     - lvs
     - area (um2)
   * - isolated_nmos
     - no violation
     - match
     - 125.11
   * - mirror_1to5
     - no violation
     - match
     - 574.91
   * - mirror_1to20
     - no violation
     - match
     - 1172.3

Reference stack
---------------

Design
~~~~~~

The driver's bias is a 1:20 cascode mirror whose output stack is the M1 pair and the two M2 devices, each a cell of its own. The reference stack is the rest of that mirror, M_ref under M_refcas with the bias rppd from VCAS to TOP, drawn by the cascode mirror generator with no output halves. Its unit is the pair's, four fingers of 4 um at 0.13 um, and its cascode unit is two of M2's fingers, so pair_m1's 80 fingers a side and m2_device's 40 are twenty times the stack's. The reference current enters at IBIAS, the VCAS node that feeds the M2 gates, and reaches TOP through the rppd. TOP is M_ref's gate and M_refcas's drain, and biases the M1 gates. The bias rppd's length is set in Mirror bias leg, section Reference stack.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - port
     - use
   * - IBIAS
     - reference current in, VCAS to the M2 gate feeds, Metal3 on the right riser
   * - TOP
     - M_ref's gate and M_refcas's drain, bias of the M1 gates, Metal3 on the left riser
   * - VDD
     - NWell ring of the isolated well only
   * - VSS
     - source of M_ref, bodies, dummies and the rppd body, Metal2 on the VSS bus

The ports stand in this order in the schematic and the LEF, which the driver's block schematic takes.

Layout
~~~~~~

The common-source row holds a dummy, M_ref and a dummy, and the common-gate row above it a dummy, M_refcas and a dummy in the same columns. A 2 um gap on each side of the reference column carries the Metal3 riser of the mirror, TOP on the left from the common-source gate strap up to the rppd and VCAS on the right from the common-gate gate strap up to the rppd, and each gate strap runs out to its riser. The rppd lies across the reference column above the TOP strap, and the wiring, the dummies' plates, the isolated well and the VSS tie bus are the mirror's. The generator draws the two mirrors as before, which a KLayout XOR of every layer and of the texts holds for mirror_1to5, mirror_1to20 and the 21 mirror cases of the sweep, built at commit 260c536 and at commit 36144a7, with no difference, and ``tests/test_layout.py`` holds a digest of both records' layouts.

Every strap is checked at build time as in the mirror. The stack also holds the bias rppd to the 1.2 mA/um of the SG13G2 Process Specification, section 2.8, and the contacts under each of its terminals to 0.3 mA each, since a 0.5 um rppd has one contact at each end.

.. list-table::
   :header-rows: 1
   :widths: 32 22 22 24

   * - strap of reference_stack
     - metal
     - width (um)
     - current (mA)
   * - VSS bus
     - Metal2
     - 1.00
     - 0.25
   * - X plate
     - Metal2
     - 4.40
     - 0.25
   * - TOP strap and risers
     - Metal2, Metal3
     - 0.50
     - 0.25
   * - riser and TOP vias
     - 1 Via1, 1 Via2
     -
     - 0.25
   * - bias rppd contacts, each end
     - 1 Cont
     -
     - 0.25
   * - PCell stripes, M_ref and M_refcas
     - Metal1
     - 0.16
     - 0.125, 0.25

The single contact at each end of the 0.5 um rppd limits the record to 0.3 mA, the cascode unit's two stripes to 0.36 mA with a wider rppd, and the one cut of each riser via to 0.4 mA with more cascode fingers. The sweep holds the stack at each of these limits and refuses it 0.01 mA past each.

Results
~~~~~~~

The figures below come from ``make cell RECORD=records/reference_stack.yaml`` on commit 36144a7, whose ring check and ``signoff run`` with drc, lvs, pex and lef all passed. The wiring capacitance is the total of each net in that run's extracted netlist, from ``python -m rfprimitives.extraction.net_capacitance``.

.. list-table::
   :header-rows: 1
   :widths: 18 24 22 14 22

   * - drc
     - lvs
     - lef
     - area (um2)
     - wiring (fF)
   * - no violation
     - match, 7 devices and 4 ports, ports in the configuration's order
     - 4 pins, all metal covered, 17.48 by 20.02 um
     - 349.95
     - 16.02

Of the wiring capacitance, IBIAS carries 1.29 fF and TOP 4.33 fF, of which 2.63 fF is to VSS and 1.40 fF to X_REF. The ring check prints ``18 NMOS gates in 4 rings each, 1 rppd body in 1 ptap ring, 3 tie rings closed and contacted``. The cell has no bench of its own, as its ratio is set by the output cells. Its schematic with pair_m1 and two m2_device cells, biased as the driver biases them, is in Mirror bias leg.

Common-centroid differential pair
---------------------------------

Design
~~~~~~

The pair is one row of sg13_lv_nmos or sg13_lv_pmos with a dummy at each end. The record gives the unit (finger width, gate length and an even number of fingers), the units of each side, the dummy units at each end, the DC current of each side and whether the common source is the port S or tied to the rail of the device's body. Each side is split into cells of two fingers round a drain stripe, each drawn as a kit PCell of its own, so every cell of the row is the same device in the same surroundings.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - port
     - use
   * - GA, GB
     - gates of side A and side B, Metal1 at the left end of each gate strap
   * - DA, DB
     - drains, Metal2 at the middle of each drain bus
   * - S
     - common source, Metal3 at the middle of the source strap, where the record makes it a port
   * - VDD
     - NWell ring of the isolated well for an NMOS pair, and the ntap ring and the dummies for a PMOS pair
   * - VSS
     - isolated p-well, its two ptap rings and the dummies for an NMOS pair, and the outer ptap ring for a PMOS pair

Where the source is tied, the source strap reaches the rail's ring on both sides and carries the rail's port at its middle in place of S.

Interleave
~~~~~~~~~~

Where each side has an even number of cells, the cells go ABBA, repeated along the row. Where a side has an odd number n, no order of whole cells has one centroid, since the cell positions 0 to 2n - 1 sum to n(2n - 1), which is odd and cannot be split in two equal halves. Each end of the row then holds a one-finger cell of A at the outside and one of B inside it, and the cells between go ABBA. At one unit of two fingers a side this is ABBA by finger, which the 1:1 mirror fault of the driver needs (review case N3). A one-finger cell has its drain stripe towards the row's end. Both sides have two one-finger cells, so they have the same number of drain stripes.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - fingers a side
     - row, with D a dummy, A and B two-finger cells, a and b one-finger cells
   * - 2
     - D a b b a D
   * - 4
     - D A B B A D
   * - 6
     - D a b A B B A b a D
   * - 80 (pair_m1)
     - D, ABBA twenty times, D

Wiring
~~~~~~

Side A is wired below the row and side B above it, each the mirror image of the other about the row's middle. Each cell of a side has a poly bar with a contact over each gate at its own end of the fingers, and a Metal1 gate strap runs over the bars of that side along the whole row. Each drain stripe of a side carries a Via1 pad on its own half of the stripe and a Metal2 stub across the gate strap to the side's drain bus. Both gate straps and both drain buses span the same length. Every source stripe carries Via1 and Via2 under a Metal3 source strap along the middle of the row, which no drain metal reaches. Side A and side B therefore have the same route length on each layer, the same number of contacts and vias, and the same crossings: each drain stub crosses its own side's gate bar and gate strap once. Dummies have gate bars at both ends under a Metal1 plate tied to the rail's ring.

An NMOS pair sits in the isolated well with its four rings, with Metal2 ties from the inner to the outer ptap ring on both sides at the height of the source strap. A PMOS pair sits in an NWell plate inside a closed ntap ring on VDD, with an outer ptap ring on VSS 0.5 um outside the NWell.

Straps
~~~~~~

The drain buses are taken from their middle, so each half carries half a side's current, and the source strap carries a side's current on each half. The pair has no room for Metal2 along its stripes, so a drain stripe past the 0.36 mA of its Metal1 stops the build, and a source strap too wide to leave a drain via pad beside it stops it too. Each source pad is a Metal2 island as long as the source strap is wide, at least 0.69 um for the Metal2 minimum area.

.. list-table::
   :header-rows: 1
   :widths: 32 22 22 24

   * - strap of pair_m1
     - metal
     - width (um)
     - current (mA)
   * - source strap, each half
     - Metal3
     - 2.50
     - 5.00
   * - DA and DB bus, each half
     - Metal2
     - 1.25
     - 2.50
   * - drain stubs
     - Metal2
     - 0.26
     - 0.125
   * - PCell drain stripes
     - Metal1
     - 0.16
     - 0.125
   * - gate straps
     - Metal1
     - 0.26
     - 0

Tests
~~~~~

``tests/test_pair.py`` draws the pair at one and five units a side, with units of two and of four fingers, and both records. On each it finds the side of every gate from the drawn contacts alone, A where the gate's poly meets a contact below the row and B above, and holds the two centroids within 1 nm and a dummy at each end. It holds the generator's account of both sides equal, layer by layer, in route length, cuts and crossings, and a wire added to one side must break that equality. Both records are built and extracted with ``signoff extract`` in a scratch project, and the wiring capacitance of GA against GB and of DA against DB, summed by ``rfprimitives.extraction.net_capacitance`` from the extracted capacitors, may differ by at most 2 percent. An odd finger count per unit is refused by the record reader.

Results
~~~~~~~

The area and wiring figures below come from ``signoff run signoff/primitives.toml``, run by ``.ci/run`` in a clean clone beside the shared folder on commit b5677eb, on 2026-12-22. The capacitance of each gate and drain comes from ``signoff extract signoff/primitives.toml pair_m1 pair_pmos`` and ``python -m rfprimitives.extraction.net_capacitance`` on the same commit. In the same run the stretch row ``pair_offset`` was met at 2.58 mV against 6 mV, and the manual Characterisation gives the bench and its figures.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - cell
     - area (um2)
     - wiring (fF)
     - GA, GB (fF)
     - DA, DB (fF)
     - difference (percent)
   * - pair_m1
     - 2047.9
     - 219.96
     - 39.23, 39.21
     - 65.34, 65.30
     - 0.03, 0.06
   * - pair_pmos
     - 205.08
     - 17.32
     - 3.34, 3.33
     - 4.09, 4.05
     - 0.31, 0.85

Both cells pass drc, lvs, pex and lef. Of the 65 fF on each drain of pair_m1, 53 fF is to VSS, which is the source net of that cell.

Passive array values
--------------------

Each array's value comes from ``benches/passive_value.py``, run by ``signoff sim`` as a bench command on the schematic at tt and on the extracted netlist at the three corners. A cap_cmim array is taken as a two-port between TOP and BOTTOM at 5.25 GHz with VSS at ground. The series element is Z = -1 / Y12, so C is -1 / (w Im Z) and Q is -Im Z / Re Z, and the plates' capacitance to VSS stays out of both. An rppd array is taken at DC with 0.1 V from A to B. The passive arrays are extracted with resistance (``parasitics = "rc"``), so Q holds the resistance of the plates, strips and buses and R the resistance of the links and straps. The schematic's Q holds only the 55 mOhm that the kit's cap_cmim model puts in series with each unit.

The figures below come from ``make values`` on commit af38928, on 2026-12-22. A coil is taken between LA and LB as a two-port at 5.25 GHz in the same way as a capacitor, with its centre tap open: L is Im Z / w and Q is Im Z / Re Z of the series element. The target column gives the model's L and its Q at 27 C from the lower to the upper bound, and the extracted netlists take the lower bound. ``benches/passive_table.py`` writes the table from the runs' logs and the records' targets.

.. list-table::
   :header-rows: 1
   :widths: 18 22 10 14 12 12 12

   * - cell
     - figure
     - target
     - schematic, tt
     - tt
     - ss_hot_low
     - ff_cold_high
   * - cap_dc_in
     - C at 5.25 GHz (pF)
     - 0.56
     - 0.5591
     - 0.5647
     - 0.6201
     - 0.5092
   * - cap_dc_in
     - Q at 5.25 GHz
     -
     - 3943
     - 251
     - 229
     - 278
   * - cap_dc_out
     - C at 5.25 GHz (pF)
     - 0.32
     - 0.3209
     - 0.3269
     - 0.3586
     - 0.2952
   * - cap_dc_out
     - Q at 5.25 GHz
     -
     - 6871
     - 755
     - 689
     - 836
   * - cap_bypass
     - C at 5.25 GHz (pF)
     - 1.9
     - 1.9017
     - 1.9123
     - 2.1018
     - 1.7229
   * - cap_bypass
     - Q at 5.25 GHz
     -
     - 1159
     - 60
     - 55
     - 67
   * - cap_decap
     - C at 5.25 GHz (pF)
     - 24
     - 24.0621
     - 24.1695
     - 26.5674
     - 21.7715
   * - cap_decap
     - Q at 5.25 GHz
     -
     - 550
     - 14
     - 12
     - 15
   * - cap_feedback
     - C at 5.25 GHz (pF)
     - 0.057
     - 0.0568
     - 0.0578
     - 0.0634
     - 0.0522
   * - cap_feedback
     - Q at 5.25 GHz
     -
     - 9706
     - 1457
     - 1330
     - 1610
   * - res_input
     - R at DC (ohm)
     - 189
     - 188.7
     - 191.1
     - 209.5
     - 173.4
   * - res_feedback
     - R at DC (ohm)
     - 154
     - 153.8
     - 155.2
     - 169.7
     - 141.4
   * - res_cascode_feed
     - R at DC (ohm)
     - 3000
     - 2990.5
     - 2996.3
     - 3320.9
     - 2682.9
   * - res_bias
     - R at DC (ohm)
     - 1470
     - 1469.4
     - 1473.6
     - 1633.0
     - 1319.7
   * - coil_input
     - L at 5.25 GHz (nH)
     - 1.300
     - 1.300
     - 1.301
     - 1.301
     - 1.301
   * - coil_input
     - Q at 5.25 GHz
     - 10.9 to 16.1
     - 10.9
     - 10.9
     - 9.6
     - 13.0
   * - coil_load
     - L at 5.25 GHz (nH)
     - 1.980
     - 1.980
     - 1.982
     - 1.982
     - 1.982
   * - coil_load
     - Q at 5.25 GHz
     - 12.7 to 18.9
     - 12.7
     - 12.7
     - 11.2
     - 15.1
   * - coil_load_ct
     - L at 5.25 GHz (nH)
     - 3.960
     - 3.896
     - 3.892
     - 3.893
     - 3.892
   * - coil_load_ct
     - Q at 5.25 GHz
     - 12.9 to 18.6
     - 14.4
     - 14.4
     - 12.7
     - 17.2

At tt the extracted values lie within 1.1 percent of their targets for the resistors and within 2.2 percent for the capacitors, whose wiring between the plates adds to the units. The corners move the capacitors by the kit's 10 percent of cap_wcs and cap_bcs and the resistors by res_wcs and res_bcs with the temperature. ``cap_decap`` holds 24.2 pF at tt and 21.8 pF at ff_cold_high, where cap_bcs takes 10 percent off every unit, so it keeps at least 20 pF at every corner.

The coil rows were run again by ``make values VALUED="coil_input coil_load coil_load_ct"`` on commit 98d60e0, after the model's oxide took its fringe. The two-turn coils' figures did not move, and coil_load_ct's are those of that run. The coils' L lies within 0.2 percent of the model's for the two-turn coils. For coil_load_ct it reads 3.892 nH against 3.960 nH, because the open centre tap keeps its oxide branch in the two-port, and its Q lies between the bounds. The coils' Q follows the model's temperature coefficient, 9.6 to 13.0 for coil_input and 11.2 to 15.1 for coil_load from ss_hot_low to ff_cold_high.

The capacitors' Q in this table is the bench's, read from Magic's extraction, which reaches each unit's plates at one point and holds no Vmim. The plate grid of cap_cmim array, Series resistance, gives a series resistance 1.34 to 3.42 times the bench's in four of the five arrays and 0.90 times in cap_feedback. The array's Q at 5.25 GHz and tt is the grid's, 174 for cap_dc_in, 482 for cap_dc_out, 45.5 for cap_bypass, 4.05 for cap_decap and 1656 for cap_feedback. Neither holds inductance.

``tests/test_passive_values.py`` compares cap_dc_in and res_input at tt with a hand calculation from the SG13G2 Process Specification. For cap_dc_in it is four units of 1.5 fF/um2 over 9.6 by 9.6 um and 40 aF/um over the perimeter, 559.10 fF, and for res_input two in parallel of 260 ohm/sq over 2.65 um by 2.006 um plus 35 ohm um at each end, 189.23 ohm. The schematic must agree within 0.5 percent, and the netlist that ``signoff extract`` writes within 5 percent for the capacitor and 2 percent for the resistor. The same unit with its width and length swapped gives 111.10 ohm, which the test also tells apart. ``test_q_cross_check`` holds the grid's R of cap_decap at 3.42 times the bench's, as Series resistance describes.

Generator sweep
---------------

Each generator is held clean over the reader's whole range by a fixed sweep, ``tests/cases/sweep/``, of copies of the landed records with one to three fields moved. For every kind it holds each bounded size at its least and greatest value, currents from 1 uA to the most that the strap check and the geometry allow, odd and even finger, unit, row and turn counts, and the five records of review case V1. A capacitor or resistor array's target follows its moved sizes. ``tests/cases/sweep/generate.py`` writes the records, and ``tests/test_sweep.py`` holds them to it and holds the coverage of each bound.

``make sweep``, part of ``make check``, builds the 124 cases under ``build/sweep/``, runs the ring check on each and then ``signoff run signoff/sweep.toml --only drc,lvs,pex,lef``. The cell list ``signoff/sweep.cells.toml`` is written by ``make config`` as the primitives' is. On commit 36144a7 (``make sweep``, 6 min 3 s on 8 cores) every case passes the ring check, drc passes 123 of 123 cells, pex 123 of 123 and lef 369 of 369 items, and lvs 245 of 246 items, with the one open case below. The 23 cases of the reference stack were added on that commit, and the 100 before them passed on commit 4dfed14 in the same way. The mirrors have checked their bias rppd's body and contacts since, as the stack does, so the 0.36 mA mirror case now takes a bias rppd of two contacts, a case at the one contact's 0.3 mA was added, and the 0.36 mA case with one contact is refused. In the CI run of commit d5d803e all 124 cases pass the ring check, drc 124 of 124, pex 124 of 124 and lef 372 of 372, and lvs 247 of 248 items, with the same open case.

Where a record that the reader takes cannot be drawn, the build stops with the reason and writes nothing. The cases below stand in ``tests/cases/sweep/refused/``, and ``tests/test_sweep.py`` holds each refusal's words.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - case
     - moved
     - refused because
   * - isolated_nmos_width_least, isolated_nmos_width_one
     - fingers of 0.3 and 1.37 um
     - the source and drain pads need 1.38 um
   * - mirror_1to20_width_least, mirror_1to20_width_short
     - fingers of 0.3 and 1.47 um
     - the via pads need 1.48 um
   * - mirror_1to20_current_overloaded
     - 0.36 mA through the 0.5 um bias rppd
     - its one contact at each end carries 0.3 mA
   * - reference_stack_width_least, reference_stack_width_short
     - fingers of 0.3 and 1.47 um
     - the via pads need 1.48 um
   * - reference_stack_current_contact_over
     - 0.31 mA through the 0.5 um bias rppd
     - its one contact at each end carries 0.3 mA
   * - reference_stack_current_stripes_over
     - 0.37 mA with a 1 um bias rppd
     - M_refcas's two stripes would carry 0.37 mA each
   * - reference_stack_current_vias_over
     - 0.41 mA with four cascode fingers and a 1 um bias rppd
     - the one Via1 of each riser pad carries 0.4 mA
   * - reference_stack_current_bound
     - 10 mA, the reader's bound
     - each stripe of M_ref would carry 5 mA
   * - m2_device_width_least, m2_device_width_short
     - fingers of 0.3 and 0.42 um
     - the stripe pads hold M1.d's 0.09 um2 from 0.43 um
   * - pair_m1_width_least
     - fingers of 0.3 um
     - no room for the drain vias beside the source strap
   * - pair_m1_current_greatest
     - 14.4 mA a side in fingers of 4 um
     - the 7.2 um source strap is wider than the fingers
   * - pair_m1_units_odd_overloaded
     - three cells of two fingers a side at 5 mA
     - each drain stripe would carry 1.667 mA
   * - cap_dc_in_current_greatest
     - 100 mA
     - the 30 um Metal5 bus carries 60 mA
   * - res_input_width_overloaded, res_input_current_greatest
     - 0.5 um units at 1 mA, 2 um units at 4.8 mA
     - the rppd PCell's contacts carry 0.3 mA each

One case is open. The kit's KLayout LVS deck, which signoff runs for each coil, reads coil_input_turns_greatest, 36 turns of 2 um that the PCell draws 45.53 um across, as 46.44 um. The error grows by 0.026 um a turn and passes lvs's 1 percent from 24 turns. The row stands in ``signoff/pending`` as a fault of the tool, and ``tests/test_spiral.py`` measures the drawn diameter in its place.

Ring check
----------

``python -m rfprimitives.checks.ring_check FILE.gds`` reads the flattened cell and proves each guard ring closed on its own, because extraction cannot see a broken ring. A ring is closed when its diffusion or well, merged with corner contacts counted as breaks, forms one polygon whose hole holds the gate without touching it. Metal1 over a tie ring is wiring and is not judged, so a cut in it alone is no open ring.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - ring
     - layers
     - rule
   * - inner ptap ring
     - Activ and pSD outside NWell
     - round every NMOS gate, inside the NWell ring
   * - NWell ring
     - NWell
     - round the inner ptap ring, over nBuLay with the gate
   * - ntap ring
     - Activ in NWell without pSD
     - round the gate, inside the NWell ring
   * - outer ptap ring
     - Activ and pSD outside NWell
     - round the whole NWell ring
   * - ntap ring of a PMOS
     - Activ in NWell without pSD
     - round every PMOS gate, inside the NWell that holds the gate
   * - outer ptap ring of a PMOS
     - Activ and pSD outside NWell
     - round the whole NWell that holds the PMOS gate

The rings are found from the inside out. The innermost NWell ring round the gate sets the well, the inner ptap and ntap rings must lie within it, and the outer ptap ring must enclose it without touching it. A ring drawn in the wrong order, such as a ptap ring inside the NWell ring with none outside it, is a missing ring.

The well of a PMOS is the merged NWell that holds its gate, with the NWell of the kit's device in it. Its ntap ring counts only inside that NWell, so an ntap ring in another NWell round it is no ntap ring of the PMOS. Its outer ptap ring must enclose the whole NWell with any holes filled, without touching it, so a ring inside the NWell, in a hole of it or round only part of it is a missing outer ring. The NW.f spacing between the NWell and the ring is left to DRC.

Any ptap, ntap or NWell shape drawn as an open ring is a finding, round a gate or not. A shape counts as drawn as a ring when it keeps to the edge of its convex hull, runs along at least three sides of its bounding box for 40 percent of each and leaves the middle empty, and pieces less than 1 um apart count as one ring, so a ring cut twice by narrow slots is one open ring. A rectangle or an octagon missing a side or cut across is a ring, while a straight strip, an L and a plate are not. Each finding names the ring and the point where it is open, the middle of the widest stretch missing from the band along the convex hull. Gates that share a fault give one finding, which counts them and names the first.

Every closed ptap and ntap ring must hold a contact within 1 um of each of its points, since a ring without contacts ties nothing and neither DRC nor LVS sees it. The finding names the ring and the point furthest from a contact, ``ptap ring at (x, y) has no contact within 1 um of (x, y)``.

Every MIM and every rppd body, found by the MIM and PolyRes layers, must lie inside a closed ptap ring, which ties the substrate under the array to VSS. Findings name the device and the ring as for gates, ``MIM at (x, y): ptap ring open at (x, y)``, and devices that share a fault give one finding.

Round every IND marker the check asks for one Metal1 shield ring cut by exactly one gap of at most 10 um, and for no closed loop of any metal, poly or diffusion, alone or through contacts and vias. The shield ring is the piece of Metal1 within 30 um of the marker whose narrowest notch, once closed, makes a ring round the marker, so other Metal1 nearby is no part of it, and two such pieces are two rings. The gap is the true distance between the ring's two ends, so a gap cut across a corner counts at its diagonal. Only the coil's own TopMetal1, TopMetal2 and TopVia2 are taken away inside the marker, and any other conductor there still closes a loop. A tie ring round a coil is therefore ruled out either way, since closed it is a shorted turn and cut it is an open tie ring. The check fails on a missing file, an unreadable GDS, a missing layer, a missing cell, and a cell with no gate, coil, MIM, rppd or tie ring. A cell that holds a closed tie ring and nothing else passes. An NWell ring is no tie ring, so a cell whose only ring is a closed NWell ring fails as one with nothing to check. The tests also draw Metal1 beside a cut shield ring, in the corner of its band and inside it, a second cut ring, gaps across a corner of 9.998, 10.013 and 14.001 um, a loop of Metal2 alone and of Metal1 and Metal2 through vias that runs across the marker, and the coil's own TopMetal2 and TopMetal1 inside the marker. They draw a ptap and an ntap ring without contacts, stretches of 1.9 and 2.1 um without contacts, and strip the contacts of each ring of isolated_nmos and pair_pmos and of the rings of res_input and cap_bypass, and draw MIM and rppd bodies in closed, slotted, cut and missing rings, in an ntap ring, and two side by side with only one ringed, in both orders.

``make ring-check`` runs it on every built cell. Two planted faults in ``signoff/primitives.toml`` must make it fail. ``ring_segment_deleted`` deletes the right side of every guard ring in the generator, and ``outer_ring_side_deleted`` leaves out the right side of the outer ptap ring of each isolated well and no other ring. Each patch was applied to a copy of the project on commit 4da39dc, and ``make ring-check`` failed on both. The findings of isolated_nmos, mirror_1to5, mirror_1to20, pair_m1 and m2_device held ``inner ptap ring open at`` with the first patch and ``outer ptap ring open at`` with the second, the words that the two faults look for.

Each run ends with one line that names the cell checked, the top cell of the GDS or the cell given with ``--cell``. A failing cell prints its findings, each of which starts with the file and the cell, and then ``ring check: CELL FAIL: N findings``. A file or cell that cannot be read prints ``ring check: FAIL (...)`` with the file, the cell where it is known, and the reason. A passing cell prints ``ring check: CELL PASS:`` and then counts what the check found and judged, in the parts below, in this order. A part with nothing to count is left out.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - part
     - counts
   * - ``6 NMOS gates in 4 rings each``, ``24 PMOS gates in 2 rings each``
     - the gates of each kind and the rings found closed round each, the four rings of the isolated well round an NMOS gate and the ntap and outer ptap rings round a PMOS gate
   * - ``1 coil in its shield ring cut once``
     - the IND markers, each in one Metal1 shield ring with one gap of at most 10 um and no closed loop round it
   * - ``4 MIM bodies in 1 ptap ring``, ``4 rppd bodies in 1 ptap ring``
     - the bodies of each kind and the closed ptap rings that hold them, the innermost round each body
   * - ``3 tie rings closed and contacted``
     - the closed ptap and ntap rings, each with a contact within 1 um of each of its points

``make ring-check`` on commit 4da39dc passed every built cell with these lines.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - cell
     - pass line after ``PASS:``
   * - isolated_nmos
     - 6 NMOS gates in 4 rings each, 3 tie rings closed and contacted
   * - mirror_1to5
     - 42 NMOS gates in 4 rings each, 1 rppd body in 1 ptap ring, 3 tie rings closed and contacted
   * - mirror_1to20
     - 115 NMOS gates in 4 rings each, 1 rppd body in 1 ptap ring, 3 tie rings closed and contacted
   * - pair_m1
     - 168 NMOS gates in 4 rings each, 3 tie rings closed and contacted
   * - pair_pmos
     - 24 PMOS gates in 2 rings each, 2 tie rings closed and contacted
   * - m2_device
     - 40 NMOS gates in 4 rings each, 3 tie rings closed and contacted
   * - cap_dc_in, cap_dc_out, cap_bypass
     - 4 MIM bodies in 1 ptap ring, 1 tie ring closed and contacted
   * - cap_decap
     - 24 MIM bodies in 1 ptap ring, 1 tie ring closed and contacted
   * - cap_feedback
     - 1 MIM body in 1 ptap ring, 1 tie ring closed and contacted
   * - res_input, res_feedback, res_cascode_feed
     - 4 rppd bodies in 1 ptap ring, 1 tie ring closed and contacted
   * - res_bias
     - 3 rppd bodies in 1 ptap ring, 1 tie ring closed and contacted
   * - coil_input, coil_load, coil_load_ct
     - 1 coil in its shield ring cut once
   * - coil_pair_test
     - 2 coils in their shield rings cut once

The gates are the fingers of every device, the dummies included, and the rppd of each mirror is its bias resistor, which lies in the inner ptap ring of the isolated well. The bodies of the rppd arrays count the dummies at both ends.

The tests in ``tests/test_ring_check.py`` open each of the four rings of an isolated NMOS and both rings of a PMOS alone by a slot across each side, by a deleted side and by a corner gap, and do the same in a cell that holds a PMOS beside an isolated NMOS, drawn in both orders. They also draw the outer ptap ring of a PMOS inside its NWell, across the NWell's edge, in a hole of it, touching it and round only part of it, the ntap ring in another NWell, two PMOS wells of which only one has its outer ring, in both orders, and octagonal rings round a gate and away from gates. On ``isolated_nmos``, ``mirror_1to5``, ``mirror_1to20``, ``pair_m1`` and ``pair_pmos``, built in the test, they cut each ring alone on a copy, by slots at five places and by two deleted sides, 126 cuts in all. Every cut must give a finding that names the cut ring, and the ntap ring beside it when the NWell is cut, at a point within 0.3 um of a slot or along the deleted side.

The pass line is held on isolated_nmos, mirror_1to5, pair_pmos, cap_decap, res_input, coil_input and coil_pair_test, built in the test, with its counts taken from each record. It is also held on drawn cells, an NMOS beside a PMOS, two gates in one well, two MIM bodies in one ring and in a ring each, an rppd body in an isolated well, two coils and a tie ring alone, and it must name the cell checked, the top cell or the one given with ``--cell``. A cell with its inner or outer ptap ring opened, or both, must print each finding with the cell's name and then the fail line with the number of findings, and so must a cell with nothing to check. A closed NWell ring alone must fail as nothing to check, and an open one as an open ring.

Multi-finger output device
--------------------------

Design
~~~~~~

The cell is one sg13_lv_nmos of many fingers in an isolated NMOS well, drawn for the common-gate device M2 of the driver. The record gives the finger width, the gate length, an even number of fingers and the DC drain current. With an even finger count both end stripes are sources, so the PCell's stripes lie symmetric about the device's centre line, and the drain and source wiring is kept symmetric about that line too. The source has a port of its own, because the driver's M2 source sits at about 0.4 V. The body is the isolated p-well, tied to VSS, and carries no current.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - port
     - use
   * - G
     - gate, Metal1 on the left gate riser
   * - D
     - drain, Metal2 at the middle of the drain bus, on the device's centre line
   * - S
     - source, Metal2 at the middle of the source bus, on the device's centre line
   * - VDD
     - NWell ring of the isolated well only
   * - VSS
     - isolated p-well and the outer ptap ring, Metal2 tie bus below the source bus

Comb and feed
~~~~~~~~~~~~~

Every source and drain stripe carries a Metal2 finger 0.26 um wide over a 0.21 um Metal1 pad, with a column of Via1 at the 0.41 um pitch along the stripe's whole length and a 0.05 um endcap at each end. The vias are drawn on every stripe, whether or not the current needs them. Drain fingers rise over the top gate bar to a Metal2 drain bus 0.5 um above the stripes, and source fingers drop over the bottom gate bar to a Metal2 source bus 0.5 um below them. Each bus spans the device and is fed from the middle, where its port sits, so each side of a bus carries half the device current.

A poly bar with a contact over each gate and Metal1 on top joins the gates at each end of the fingers. A Metal1 riser 0.5 um wide at each end of the row joins the two bars, so every gate is fed from both ends and the gate wiring is symmetric about the centre line as well. The VSS tie bus runs below the source bus on Metal2 and reaches both ptap rings through Via1 rows on their sides.

Every strap is checked at build time against the current the record states. A comb finger alone carries the whole stripe current between the stripe's end and its bus, which sets the limit of the cell. Along the stripe, the Metal1 share is taken over the wider pad, which is the larger share.

.. list-table::
   :header-rows: 1
   :widths: 32 22 22 24

   * - strap of m2_device
     - metal
     - width (um)
     - current (mA)
   * - drain bus, each side
     - Metal2
     - 1.25
     - 2.50
   * - source bus, each side
     - Metal2
     - 1.25
     - 2.50
   * - comb fingers
     - Metal2
     - 0.26
     - 0.25
   * - stripes beside the fingers
     - Metal1
     - 0.16
     - 0.098
   * - Via1 column of a stripe
     - 10 cuts
     -
     - 0.25
   * - gate bars and risers
     - Metal1
     - 0.26, 0.50
     - 0
   * - VSS tie bus
     - Metal2
     - 0.50
     - 0

A comb finger of 0.26 um carries at most 0.6 mA, so the 40 fingers of m2_device take at most 12 mA. A record past that stops the build.

Symmetry test
~~~~~~~~~~~~~

``tests/test_output_device.py`` builds m2_device and takes the merged Metal2 under the D label and the Via1 cuts that touch it. It mirrors both about the vertical line through the D label and requires the exclusive or of each with its mirror image to be empty. A copy with the leftmost drain finger shortened by 1 um at its lower end, made in the test, must fail the same comparison. The source comb under the S label and the gate Metal1 under the G label are compared in the same way. The tests also check that the D and S labels lie on the device's centre line, that every stripe holds 10 cuts with no stretch longer than one pitch without a cut (a copy with one cut removed must be found), the strap currents, the 12 mA limit from both sides, the port labels, the ring check and the refusal of an odd finger count.

Results
~~~~~~~

The figures below come from ``signoff run signoff/primitives.toml``, run by ``.ci/run`` in a clean clone beside the shared folder on commit b5677eb, on 2026-12-22. The capacitances between nets come from ``signoff extract signoff/primitives.toml m2_device`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - drc
     - lvs
     - lef
     - area (um2)
     - wiring (fF)
   * - no violation
     - match, 1 device and 5 ports
     - 5 pins, all metal covered
     - 426.04
     - 84.08

Of the wiring capacitance, 50.5 fF lies between D and S, where the drain and source fingers run side by side along every stripe. The gate has 9.4 fF to VSS, 5.7 fF to S and 4.5 fF to D, the last where the drain fingers cross the top gate bar. ``signoff extract`` writes the same capacitances. The ring check passes on the built cell with 40 gates.

Rppd array
----------

Design
~~~~~~

The array is one row of straight rppd units, each the kit's PCell at the record's width and length, all in the same orientation at one pitch. The record gives the unit, the units in series and in parallel, the dummy units at each end of the row and the largest DC or RMS current through the array. Between the dummies each branch is a series chain of adjacent units, and the branches follow one another along the row. Each unit of the schematic, ``XRb_k``, is the k-th unit of branch b counted from A, so LVS compares the drawn chains with the written ones unit for unit.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - port
     - use
   * - A
     - Metal2 at the middle of the A strap below the row
   * - B
     - Metal2 at the middle of the B strap, above the row for an odd number in series and below the A strap for an even number
   * - VSS
     - the ptap ring and the dummies, Metal1 at the middle of the ring's bottom side

Layout
~~~~~~

A chain starts at the bottom end of its first unit and runs up one unit and down the next, so a Metal1 link past the units' ends joins each unit to its neighbour. The first unit of each branch drops on a Metal1 stub as wide as its terminal to the A strap, with Via1 over the whole crossing, and the free end of the last unit reaches the B strap the same way. Where B lies below A, the B stubs pass under the A strap on Metal1. The terminals of the dummies at each end are joined by Metal1 and run out to the ring on both ends of the units.

The gap between units is 0.82 um, the SalBlock space of Sal.b with the PCell's 0.20 um of SalBlock beside each body. It keeps the PCell's pSD and EXTBlock more than 0.31 um apart as well (pSD.b and EXTB.b). A ptap ring 0.40 um wide is drawn 0.50 um outside everything else, so its pSD lies at least 0.47 um from any EXTBlock of the units, past the 0.31 um of EXTB.c. The ring ties the substrate, which is the body of every unit, to VSS, and the ring check finds every rppd body inside it.

Straps
~~~~~~

Links, stubs and the cuts onto the stubs carry the current of one branch, the record's current over the units in parallel. Each strap carries the whole current. Every one is checked at build time against the SG13G2 Process Specification, section 2.15, and a strap too narrow for its current stops the build.

The PCell joins each terminal to the body with one contact bar 0.16 um wide. The specification gives a current only for a square contact, 0.3 mA, so a bar counts as the square contacts that fit along it at the 0.34 um pitch of Cnt.a and Cnt.b. The bar of a 2 um unit is 1.86 um long and counts as six, so a branch of 2 um units takes at most 1.8 mA, below the 2.4 mA that section 2.8 allows in the body. A record past that stops the build. The record reader holds the body's own limit.

.. list-table::
   :header-rows: 1
   :widths: 24 16 14 14 16 16

   * - cell
     - series by parallel
     - current (mA)
     - branch (mA)
     - strap, Metal2 (um)
     - link, Metal1 (um)
   * - res_input
     - 1 by 2
     - 1.0
     - 0.5
     - 0.50
     - none
   * - res_feedback
     - 1 by 2
     - 2.0
     - 1.0
     - 1.00
     - none
   * - res_cascode_feed
     - 2 by 1
     - 0.1
     - 0.1
     - 0.50
     - 0.30
   * - res_bias
     - 1 by 1
     - 0.25
     - 0.25
     - 0.50
     - none

Stubs are 1.96 um of Metal1 in every cell, and each stub holds five Via1 cuts or more.

Tests
~~~~~

``tests/test_rppd_array.py`` builds the four records and three more arrangements, two chains of two, two chains of three, and three chains of three with two dummies at each end. On each it counts the PolyRes bodies, holds each to the record's width and length and all of them to one pitch. It extracts the nets of Metal1, Via1 and Metal2 with klayout.db and names each net by its label. From the net of each unit's two terminals it reduces the drawn units to their chains from A to B and the units with both ends on VSS, and requires the same as the netlist writer's resistors give. It also requires A on the first unit of every branch, B on the free end of every last unit and both ends of every dummy on VSS. Copies with the series link removed, with the cuts under one branch's A stub removed and with one dummy's tie removed must each fail the same test. The tests also check the strap currents, the contact limit at 1.79 and 1.81 mA a branch, a PCell without contacts or body, the ring's distance to EXTBlock, the port labels, the LEF pins, and the ring check on each built cell and on a copy with one side of the ring removed.

Results
~~~~~~~

The figures below come from ``signoff run signoff/primitives.toml``, which passed, on commit 90d6653, on 2026-12-22, with the arrays extracted with resistance. Sizes are read from the built layouts.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - cell
     - size (um)
     - area (um2)
     - wiring (fF)
   * - res_input
     - 12.72 by 7.37
     - 93.75
     - 5.96
   * - res_feedback
     - 12.72 by 8.83
     - 112.32
     - 5.91
   * - res_cascode_feed
     - 12.72 by 16.08
     - 204.54
     - 14.55
   * - res_bias
     - 9.90 by 15.78
     - 156.22
     - 10.69

All four cells pass drc, lvs, pex and lef, and LVS matches every unit, the dummies included. Magic gives the body of each unit a node of its own, joined to no terminal, which carries the body's capacitance to the substrate. That capacitance is part of the wiring figure but loads neither A nor B, and the kit's rppd model holds a body capacitance of its own. Of res_bias's 10.69 fF, 1.54 fF lies on A and B. The ring check passes on each built cell. The values at the three corners are in Passive array values.

cap_cmim array
--------------

Design
~~~~~~

The array is rows and columns of the kit's cmim PCell at the record's unit width and length, all in one orientation. The gap between the MIMs of any two neighbours is the same, in rows and columns, between active units and between an active unit and a dummy. The record gives the unit, the rows and columns, whether a ring of dummy units surrounds the array and the largest DC or RMS RF current through the plates. The schematic holds ``XCn TOP BOTTOM cap_cmim`` for each unit, top plate first, and with the ring ``XDUMMYn VSS VSS cap_cmim`` for each of its 2 (rows + columns) + 4 dummies.

TOP and BOTTOM leave the array together at one edge. The TopMetal1 that feeds the top plates runs over the Metal5 that returns the current from the bottom plates, in the row strips and in the buses, so the loop that the current makes closes inside the cell and encloses only the space between the two metals. With the buses on opposite sides of the array, as the generator drew them before, the loop spanned the whole array. The design review's estimate for cap_bypass was 40 to 80 pH, which puts its series resonance at 13 to 18 GHz, inside the range where the driver's stability is judged. The inductance of the new layout has not been computed.

None of the records draws the dummy ring. The DC blocks do without it, since the kit's mismatch figure for a unit of their size is about 0.1 percent, and the ring would cost them 4.4 to 5.4 times the area and several times the series resistance. The ring stays in the generator and in its tests.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - port
     - use
   * - TOP
     - top plates, TopMetal1 at the lower end of the TOP bus, over the BOTTOM pin, on the cell's lower edge
   * - BOTTOM
     - bottom plates, Metal5 at the lower end of the BOTTOM bus, under the TOP pin, on the cell's lower edge
   * - VSS
     - the ptap ring and the dummies, Metal1 at the middle of the ring's top side

Layout
~~~~~~

The bottom plates of each row are joined by one Metal5 strip as high as a plate, 0.6 um beyond the MIM, and the top plates by one TopMetal1 strip as high as the PCell's top plate. Right of the array a Metal5 bus joins the bottom strips of all rows, and a TopMetal1 bus of the same width and length lies over it and joins the top strips. Both buses run from the top row's strip down over the ptap ring to the cell's lower edge, where the TOP and BOTTOM pins lie one over the other. The strips of neighbouring rows meet only at the bus, so every piece of metal is a row strip, a bus or a dummy's plate, and none is wider than the 30 um of Slt.c, which slits would otherwise need. The generator measures the widest piece of every metal after drawing and stops on one over 30 um. A unit wider than 28.8 um, whose bottom plate would pass 30 um, is refused, and so is a unit whose top plate the PCell draws narrower than the 1.64 um of TM1.a. It draws a top plate of 1.26 um for every unit tried from 1.14 to 2.35 um, and one of 2.52 um at 2.4 um. The record reader refuses both sizes first, and the generator's own refusals stand behind it.

Without a dummy ring the gap is 1.8 um, so that the Metal5 strips of neighbouring rows lie 0.6 um apart (Mn.f) after the 0.6 um by which each encloses its MIM (MIM.c). The buses start 0.6 um right of the last column's MIMs, where the Metal5 strips end and where TopMetal1 keeps the 0.6 um of MIM.e.

With a dummy ring both buses run in the column gap between the array and the ring's right column, and leave the ring between its two bottom right dummies. The gap is widened to hold them. The Metal5 bus keeps 0.6 um from the dummies' plates on both sides, and the TopMetal1 bus keeps the 1.64 um of TM1.b from the dummies' top plates and at least 0.6 um from every MIM. The two buses fill the gap inside the larger of these clearances, so in a gap set by the ring they are wider than the current needs. The gap left of the array stays empty, as every gap has the same width. Each dummy carries a TopMetal1 tab from its top plate out over the edge of its MIM, facing away from the array, to a row of TopVia1 0.81 um outside the MIM on the dummy's own Metal5. That Metal5 continues out over the ptap ring, and a stack of Via4 to Via1 takes it down to the ring's Metal1. The 0.81 um keeps Via4 and TopVia1 clear of the MIM and of the PCell's Vmim by Magic's rules as well.

A ptap ring 0.40 um wide surrounds the array, 1.4 um outside the dummies' MIMs or, without dummies, 1.0 um outside all drawn metal. It ties the substrate under the array to VSS, and the ring check finds every MIM inside it.

Straps
~~~~~~

Each bus carries the record's whole current, as its port is at one end, and each row strip carries its row's share, the current over the rows, where it meets the bus. The units are alike, so the rows share the current equally. The two buses take the width of the wider need, at least the 1.64 um of TM1.a, so that one lies exactly over the other. Buses and strips are checked at build time against the SG13G2 Process Specification, section 2.15. A Metal5 bus may be at most 30 um wide, so an array takes at most 60 mA, and a row strip of 8.46 um Metal5 in cap_dc_out takes 16.9 mA, which is reached first there at 33.8 mA. A record past either stops the build. The dummies' TopVia1 and via stacks carry no current and are checked only for being there. The PCell's own top plate and Vmim carry one unit's share and are not checked, since the specification gives no figure for Vmim.

.. list-table::
   :header-rows: 1
   :widths: 18 13 17 17 17 18

   * - cell
     - current (mA)
     - BOTTOM bus, Metal5 (um)
     - TOP bus, TopMetal1 (um)
     - row strip, Metal5 (um, mA)
     - row strip, TopMetal1 (um, mA)
   * - cap_dc_in
     - 2
     - 1.64
     - 1.64
     - 10.80, 1.0
     - 8.82, 1.0
   * - cap_dc_out
     - 8
     - 4.00
     - 4.00
     - 8.46, 4.0
     - 6.30, 4.0
   * - cap_bypass
     - 3
     - 1.64
     - 1.64
     - 18.95, 1.5
     - 17.64, 1.5
   * - cap_decap
     - 20
     - 10.00
     - 10.00
     - 27.00, 5.0
     - 25.20, 5.0
   * - cap_feedback
     - 2
     - 1.64
     - 1.64
     - 7.30, 2.0
     - 5.04, 2.0

Tests
~~~~~

``tests/test_cap_array.py`` builds the five records and, as the records draw no dummy ring, variants of cap_dc_in, cap_dc_out and cap_feedback with the ring. On each it takes every MIM from the flattened layout, holds it to the record's unit, and requires one pitch along x and one along y with the same gap in both, every place of the grid filled, and the same space of at least 0.6 um from every MIM to its nearest neighbour. cap_feedback's single unit has no pitch or space to hold and must be the only MIM. The test extracts the nets of Metal1 to TopMetal1 with klayout.db, names each by its label, and requires each active MIM to lie inside BOTTOM's Metal5 with all its Vmim under TOP's TopMetal1, and each dummy inside VSS's Metal5 under VSS's TopMetal1, in the netlist writer's numbers. Copies of the ringed cap_dc_in with a Metal5 bar across the bottom dummies, with the TopVia1 of one dummy removed and with the top strip of the bottom row removed must each fail the same test.

The port loop is held by ``cap_array.loop_findings``. It takes the TopMetal1 under the TOP label and the Metal5 under the BOTTOM label, removes the box round the active MIMs enlarged by 0.6 um, and requires what is left of each, its bus, to lie at least 90 percent by area over or under the other. The two labels may lie at most 2 um apart. Every record and ring variant passes with the labels at one point, a TOP bus entirely over Metal5, and at least 95 percent of the BOTTOM bus under TopMetal1. Three copies of cap_bypass, each still wired as its netlist, must fail. In the first the TOP bus is moved to the left of the array with its label, as the array was drawn before. It gives labels 40.14 um apart and no overlap. In the second the TOP bus is moved 1 um to the right, and only 61 percent of it stays over Metal5. In the third the BOTTOM label is moved 3 um along its bus. The measure itself is tried on a drawn cell of one MIM with 2 um buses. Labels 1.99, 2.0 and 2.01 um apart, and buses of 45 and 50 um and of 45 and 50.01 um, each in both orders, must fall on the right side of the limits. A missing, misspelt, doubled or misplaced label, a TOP that covers no MIM and buses that do not leave the array must each stop the measure.

The tests also check that no metal piece is wider than 30 um, with the measure itself tried on 29.99, 30.0 and 30.01 um sheets, two abutting pieces and a comb, the nearest-space measure on unequal spaces in both orders, the strap currents and the equal bus widths, buses of 10 um at 20 mA and of 1.64 um at 3 mA against a hand calculation written in the test, the bus limit at 60.0 and 60.01 mA, the row strip limit at 33.84 and 33.85 mA, units of 28.8 and 28.81 um and of 2.35 and 2.4 um, the port labels, the LEF pins and the ring check on each built cell.

The planted fault ``cap_spacing_cut`` in ``signoff/primitives.toml`` applies ``tests/faults/cap_spacing.patch`` to a copy of the generator. The patch moves the second unit of the bottom row, or the dummy in that place, to 0.5 um from its left neighbour and leaves every other unit at its pitch, and DRC must fail. cap_feedback without a ring has nothing in that place and is drawn as before. A test applies the patch to a copy in a scratch folder and measures a least space of 0.5 um in each patched array of more than one MIM, the ring variants included, against 0.6 um or more in the product.

Results
~~~~~~~

The areas and wiring figures below come from ``signoff run signoff/primitives.toml``, which passed with the fault ``cap_spacing_cut`` caught, on commit 90d6653, on 2026-12-22, with the arrays extracted with resistance. The split of the wiring capacitance was read from the extracted netlists of a run of the same cells with ``signoff/trial_cap2.toml``, a configuration kept outside the repository, on commit 9cb75ca, whose figures agree. The values before and after the change of the buses below come from ``signoff sim`` with the five value benches on that configuration, at e475a89 and 9cb75ca.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 8 16 12 12 16

   * - cell
     - rows by columns
     - unit (um)
     - gap (um)
     - size (um)
     - area (um2)
     - wiring (fF)
     - TOP to BOTTOM, BOTTOM to VSS, TOP to VSS (fF)
   * - cap_dc_in
     - 2 by 2
     - 9.60
     - 1.80
     - 26.70 by 25.06
     - 669.10
     - 15.87
     - 5.56, 6.87, 3.44
   * - cap_dc_out
     - 2 by 2
     - 7.26
     - 1.80
     - 24.38 by 20.38
     - 496.86
     - 14.24
     - 6.01, 5.34, 2.90
   * - cap_bypass
     - 2 by 2
     - 17.75
     - 1.80
     - 43.00 by 41.36
     - 1778.48
     - 32.86
     - 10.72, 16.26, 5.87
   * - cap_decap
     - 4 by 6
     - 25.80
     - 1.80
     - 177.86 by 112.66
     - 20037.71
     - 299.12
     - 120.02, 155.42, 23.68
   * - cap_feedback
     - 1 by 1
     - 6.10
     - 1.80
     - 11.80 by 10.16
     - 119.89
     - 3.73
     - 0.98, 1.62, 1.12

All five cells pass drc, lvs, pex and lef, and LVS matches 4, 4, 4, 24 and 1 devices. The ring check passes on each built cell. The fault was caught by drc. In a patched copy built apart, drc finds one MIM.b violation in each of cap_dc_in, cap_dc_out, cap_bypass and cap_decap, nothing else, and none in cap_feedback. Against the same records drawn with the buses on opposite sides (commit e475a89), each cell is 1.0 to 1.64 um narrower, as one bus column is gone, and the wiring between TOP and BOTTOM grows by 0.3 to 41.5 fF, most in cap_decap, whose TopMetal1 bus is now 10 um wide over the Metal5 bus. It lies in parallel with the array, and C rises by at most 0.74 percent, in cap_dc_out.

The value of each cell at the three corners, before the change on the same records and after it:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - cell
     - C tt (pF), before, after
     - C ss_hot_low (pF), before, after
     - C ff_cold_high (pF), before, after
     - Q tt, before, after
     - Q ss_hot_low, before, after
     - Q ff_cold_high, before, after
   * - cap_dc_in
     - 0.5638, 0.5647
     - 0.6192, 0.6201
     - 0.5084, 0.5093
     - 291, 251
     - 265, 229
     - 322, 278
   * - cap_dc_out
     - 0.3245, 0.3269
     - 0.3562, 0.3586
     - 0.2928, 0.2952
     - 754, 755
     - 687, 689
     - 835, 836
   * - cap_bypass
     - 1.9114, 1.9123
     - 2.1008, 2.1018
     - 1.7219, 1.7229
     - 109, 60
     - 100, 55
     - 121, 67
   * - cap_decap
     - 24.132, 24.169
     - 26.531, 26.567
     - 21.733, 21.771
     - 10.4, 13.7
     - 9.5, 12.5
     - 11.6, 15.2
   * - cap_feedback
     - 0.05744, 0.05777
     - 0.06303, 0.06337
     - 0.05185, 0.05218
     - 2299, 1457
     - 2097, 1330
     - 2543, 1610

Q is lower after the change in cap_dc_in, cap_bypass and cap_feedback. The extraction gives each unit's bottom plate one node, and the resistance it puts between the bus and that node moves with the bus's side far more than the metal does. The same cap_bypass mirrored left to right and extracted by the same Magic script outside signoff puts 1.66 ohm on the BOTTOM path to the far row, where the drawn cell extracted that way has 0.64 ohm. A resistance grid of the drawn Metal5 and TopMetal1, with each unit's current spread evenly over its plate and the kit's 55 mOhm a unit added, was run outside the project on the layouts before and after the change. It gives a series resistance lower after the change in every cell, 374 to 316 mOhm in cap_dc_in, 211 to 187 in cap_dc_out, 369 to 354 in cap_bypass, 407 to 318 in cap_decap and 273 to 238 in cap_feedback. That is Q of about 170, 497, 45, 3.9 and 2209 at tt, below the extracted Q of every cell but cap_feedback. Neither figure counts inductance or the resistance of Vmim, and neither was checked with a field solver. The project's own grid, in Series resistance below, adds Vmim and the top plates and replaces these figures.

The ring variants were built in a scratch copy of the project with ``dummy_ring: true`` in cap_dc_in, cap_dc_out, cap_bypass and cap_feedback, and run through the same configuration. All pass drc, lvs, pex and lef, and the ring check, with 16, 16, 16 and 9 devices. Three keep the sizes of the rings drawn before, 54.48, 51.90 and 89.09 um square. The ringed cap_feedback grows from 29.68 to 30.04 um square, as its Metal5 bus now sets the gap. At tt their Q is 46, 171, 8.9 and 488, against 52, 179, 12.8 and 548 with the buses on opposite sides. In a ring the two buses share one gap and take the width of the tighter clearance, so the Metal5 bus of the ringed cap_bypass is 1.64 um wide where it was 2.41 um.

Series resistance
~~~~~~~~~~~~~~~~~

Magic's extraction with resistance reaches each unit's plates at one point, so the Q that the value bench reads from it is not the array's. ``rfprimitives.extraction.plate_grid`` computes the series resistance a second way, from the drawn layout as a grid of resistors (design review case V4). It flattens the cell and follows the nets of the TOP and BOTTOM labels through Metal5, TopVia1, TopMetal1, Vmim and the MIM top plate with klayout.db. One rectilinear mesh covers the cell, with a line along every drawn edge and no cell wider or higher than 0.5 um. Each mesh cell of each sheet is a node, joined to its neighbours by the sheet resistance over the distance between their centres. Each cut joins its two sheets in every mesh cell it covers, by the share of its area that lies there. The MIM's 1.5 fF/um2 and 40 aF/um (SG13G2 Process Specification, section 2.12) lie between each cell of a top plate and the Metal5 cell under it, and the cells under each pin form one node. scipy solves the complex nodal matrix at 5.25 GHz for the impedance between TOP and BOTTOM, and its real part is the series resistance. With 1 A in, the same figure is the sum of the resistors' losses, which the grid keeps by net, layer and part of the array. The parts are the unit plates (each MIM with its 0.6 um of Metal5 round it), the row strips between them and the buses outside the array. A solution whose two figures differ by more than 1e-5 of R is refused as imprecise.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - conductor
     - typical figure
     - source
   * - Metal5
     - 88 mOhm/sq
     - SG13G2 Process Specification, section 2.13 (RSMET5)
   * - TopMetal1
     - 18 mOhm/sq
     - section 2.13 (RSTM1)
   * - TopVia1
     - 2.2 ohm a cut
     - section 2.14 (RTV1)
   * - Vmim
     - 2.2 ohm a cut of 0.42 by 0.42 um
     - none given. Vmim is a cut of TopVia1's size from TopMetal1 down to the top plate and takes RTV1
   * - MIM top plate
     - 0.29 ohm/sq
     - none given. Metal5's resistivity over the plate's 150 nm (section 2.16)

The grid leaves out inductance, the skin effect, the substrate and the plates' capacitance to VSS. TopMetal1 is 2 um thick, 1.5 skin depths at 5.25 GHz for its 3.6e-8 ohm m, and with its current drawn to the face over Metal5 its resistance rises by 1.39 times at most, the factor x (sinh 2x + sin 2x) / (cosh 2x - cos 2x) of a sheet x skin depths thick. Metal5's rises by 0.1 percent. ``python -m rfprimitives.extraction.plate_grid build/gds/CELL.gds`` prints R, C and Q, then R with each layer's loss raised by that factor as an upper bound, and the losses by part. The bound lies 5 to 8 percent above R in the five arrays. The plates' capacitance to VSS (the wiring table in Results) is 0.7 to 2.5 percent of C in the four larger arrays and 4.7 percent in cap_feedback. The bench's Z = -1 / Y12 keeps it out, so the loss of the substrate under the plates reaches the series element only by about that share. Magic's extraction holds no substrate resistance either. Inductance, which neither calculation holds, sets the arrays' series resonance and so their apparent C at 5.25 GHz, and it moves R only through the share of the current that each row takes.

``tests/test_plate_grid.py`` holds the solver to closed forms. A Metal5 strip 2 um wide with a 1 um pin at each end of its 50 um gives 0.088 times 24 squares, 2.112 ohm, along x and along y and at steps of 0.5, 0.7 and 3 um, and a strip twice as wide gives half. The same strip in TopMetal1 gives 0.432 ohm. Two pads joined by strips 1 and 3 um wide and 30 um long give 0.66 ohm, with 0.165 ohm of loss in the narrow strip and 0.495 ohm in the wide one, with the wide strip above and below. A 20 um square plate of 1 ohm/sq, fed along 0.1 um of one edge over a plate held at the other port, must match the uniformly loaded RC line within 0.2 percent in R and in Im Z at w R C of 0.01, 1 and 3. At 0.01 it must give R / 3 within 2 percent and stay clear of R / 2. The skin factor is held to a hand calculation for TopMetal1 (1.393) and to its limits at low and high frequency. Each of the five records is built, and the grid's capacitance must equal ``passives.cap_array_f`` of the record, so every unit was read at its size. The ringed cap_dc_in must give the same capacitance and no loss outside TOP and BOTTOM. Halving the step must move cap_dc_in's R by less than 1 percent. A copy of cap_dc_in without Vmim, without Vmim on one unit, without Metal5, without the TopMetal1 of one row, with TOP and BOTTOM joined by a TopVia1, with a Via4 under BOTTOM, with a MIM beyond its Metal5, with a Vmim on the bus off every MIM, without its TOP label and with a slanted TopMetal1 shape must each stop the grid with its reason. So must a missing or unreadable file, a missing cell, a port's pin off its sheet, a piece of a net that reaches no port, two ports that are not joined, and cap_feedback at 10 MHz, where the capacitor's 0.28 Mohm swamps the plates' 0.3 ohm and the solution loses its precision.

The figures below come from ``python -m rfprimitives.plate_grid build/gds/CELL.gds``, the module that is now ``rfprimitives.extraction.plate_grid``, on commit f4395ac, on 2026-12-23, and the bench's from ``make values VALUED="cap_feedback cap_decap cap_dc_in cap_dc_out cap_bypass"`` on the same commit, which built the layouts. ``make values VALUED="cap_feedback cap_decap cap_dc_in"`` on commit 6347177 gave the same figures for its three cells. The bench's R is 1 / (w C Q) from its C and Q at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 14 12 16 16

   * - cell
     - grid R (ohm)
     - grid Q
     - bench R (ohm)
     - bench Q
     - grid R over bench R
     - grid R with skin effect (ohm)
   * - cap_dc_in
     - 0.312
     - 174
     - 0.214
     - 251
     - 1.46
     - 0.337
   * - cap_dc_out
     - 0.196
     - 482
     - 0.123
     - 755
     - 1.60
     - 0.210
   * - cap_bypass
     - 0.351
     - 45.5
     - 0.262
     - 60.4
     - 1.34
     - 0.377
   * - cap_decap
     - 0.314
     - 4.05
     - 0.0916
     - 13.7
     - 3.42
     - 0.336
   * - cap_feedback
     - 0.322
     - 1656
     - 0.360
     - 1457
     - 0.90
     - 0.339

The grid's own figure is good to about 1 percent for its mesh. Halving the step moves R by 0.5 to 0.8 percent, and doubling it in cap_decap, whose half step needs 8 GB, by 0.6 percent. What it assumes moves it further, most in the smallest arrays, where the 2.2 ohm Vmim count most. The table below gives each change from the figures above.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - cell
     - step halved (percent)
     - top plate at 0.1 and 10 times (percent)
     - Vmim at 1 mOhm (percent)
     - skin effect bound (percent)
   * - cap_dc_in
     - -0.8
     - -0.1, +0.6
     - -3.8
     - +8.0
   * - cap_dc_out
     - -0.5
     - -0.3, +2.2
     - -11.6
     - +7.1
   * - cap_bypass
     - -0.8
     - -0.2, +0.2
     - -1.0
     - +7.6
   * - cap_decap
     - +0.6 with the step doubled
     - -0.5, +0.2
     - -0.2
     - +7.0
   * - cap_feedback
     - -0.5
     - -1.1, +10.1
     - -43.3
     - +5.2

The comparison takes agreement within 10 percent. That holds the mesh and the skin effect in every array, and the top plate and the Vmim figure in cap_dc_in, cap_bypass and cap_decap, but not the Vmim figure in cap_dc_out and cap_feedback. No array agrees, cap_feedback by the least, 10.5 percent, though its parts differ twofold, as below. The grid's R is 1.34 to 1.60 times the bench's in the DC blocks and cap_bypass, 3.42 times in cap_decap and 0.90 times in cap_feedback. The array's Q at 5.25 GHz and tt is therefore the grid's, 174, 482, 45.5, 4.05 and 1656, with the skin effect 161, 450, 42.3, 3.78 and 1575. cap_feedback's Q rests on the Vmim figure, which the specification does not give, and reads 2920 with Vmim of no resistance. Neither the bench's Q nor the grid's holds inductance.

To see which resistance Magic lumps or misses, each extracted netlist was run again by ngspice on the bench's deck at tt with one side's wire resistors set to 1 nOhm, and then both sides', which leaves the kit model's 55 mOhm a unit. That run was made outside the repository on the netlists of the run above. The table sets its parts beside the grid's losses by layer.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - cell
     - grid Metal5 (ohm)
     - bench BOTTOM wires (ohm)
     - grid TopMetal1 and top plate (ohm)
     - bench TOP wires (ohm)
     - grid Vmim (ohm)
     - kit model, 55 mOhm a unit (ohm)
   * - cap_dc_in
     - 0.237
     - 0.162
     - 0.063
     - 0.038
     - 0.011
     - 0.014
   * - cap_dc_out
     - 0.139
     - 0.084
     - 0.035
     - 0.025
     - 0.022
     - 0.013
   * - cap_bypass
     - 0.281
     - 0.218
     - 0.067
     - 0.031
     - 0.003
     - 0.014
   * - cap_decap
     - 0.258
     - 0.070
     - 0.056
     - 0.019
     - 0.0004
     - 0.0023
   * - cap_feedback
     - 0.139
     - 0.267
     - 0.046
     - 0.040
     - 0.138
     - 0.053

Magic holds no resistance for Vmim or the top plate, where the kit's model puts 55 mOhm a unit. At RTV1 the 16 Vmim of a cap_feedback unit are 0.138 ohm, and in the arrays of larger units the Vmim count little. In the single unit of cap_feedback, Magic reaches the bottom plate at one point, so the unit's whole current crosses the plate to it, and its BOTTOM side is 1.9 times the grid's Metal5, where the current leaves the plate all over. The two differences nearly cancel in cap_feedback's sum. In the arrays of several rows Magic's BOTTOM side is 0.27 to 0.78 of the grid's Metal5. The Metal5 bus is the rows' only link, and in cap_decap the grid gives 0.04, 0.20, 0.35 and 0.51 ohm from the BOTTOM pin to the strips of the four rows at DC, where Magic's network reaches the unit next to the bus in each row through 0.08, 0.08, 0.12 and 0.20 ohm. With a quarter of the current taken off at each row, the bus alone between those strips loses 0.18 ohm, against 0.070 ohm on Magic's whole BOTTOM side. Magic thus misses most of the bus between the rows. Its TOP side is 0.34 to 0.71 of the grid's TopMetal1 and top plate in the same arrays. Why its network comes out this low was not traced further. The grid's metal figures also agree within 2 percent with the grid run outside the project (Results above) once the kit's 55 mOhm a unit is added to them.

``test_q_cross_check`` in ``tests/test_passive_values.py`` holds the two calculations together on cap_decap, where they differ most. It builds the cell in a scratch project, extracts it with ``signoff extract`` and ``parasitics = "rc"``, runs the value bench at tt, and runs the grid on the built GDS, in about 10 s. The grid's R must be 3.42 times the bench's within 5 percent, its C within 2 percent of the bench's, and the bench's Q 3.42 times the grid's within 7 percent. A change in Magic's extraction, in the generator's buses or in the grid's sheets that moves the ratio by 5 percent fails it.

Spiral inductor
---------------

Design
~~~~~~

The cell holds one spiral drawn by the kit's inductor2 PCell, or by inductor3 for a coil with a centre tap, in one Metal1 shield ring. The record gives the PCell, its turns, width, spacing and inner diameter, which are the PCell's nr_r, w, s and d, and the largest DC or RMS RF current in any turn or terminal. The schematic holds one line, ``XL1 LA LB VSS inductor2 w=.. s=.. d=.. nr_r=..`` or ``XL1 LA LC LB VSS inductor3 ...``, in the kit's order of terminals, with the substrate node on the cell's VSS as the kit's LVS wants it. The kit has no model for either PCell, and the project's model gives one subcircuit named after each.

The generator calls the PCell with nr_r as a whole number. Given as text, as ``rfprimitives.layout.kit.pcell`` gives every value, the PCell fails inside and KLayout leaves the cell empty without an error, so the generator stops on an empty PCell. It also stops where the PCell's IND marker differs from the size the record's w, s, d and nr_r give, since a d that the PCell had raised would show there.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - port
     - use
   * - LA
     - the coil's left terminal, on the lead's metal (TopMetal1, or TopMetal2 for one turn of inductor2), at the lower end of its stub on the cell's lower edge
   * - LB
     - the coil's right terminal, as LA
   * - LC
     - inductor3 only, the centre tap, TopMetal2 at the lower end of its stub between LA and LB
   * - VSS
     - the shield ring and the substrate, Metal1 over the ptap tie on the ring's lower side

Layout
~~~~~~

The PCell's leads end 1 um below the lower edge of its IND marker. A stub on each lead's metal, as wide as the lead, runs from the marker's edge down over the shield ring and 2 um past it, and the port is labelled on those last 2 um. Every label thus lies on a stub outside the marker, where the project's own extraction keeps it, and nothing of the cell's own lies inside the marker.

The shield ring is Metal1 2 um wide, 2 um outside the marker's bounding square. It is cut once, by a 5 um gap in the middle of its upper side, opposite the leads, within the 10 um that the ring check allows. A ptap tie 1 um square with nine contacts sits under the ring's lower side, midway between the ring's inner corner and the LA stub, and VSS is labelled over it. That tie is the ring's only connection and the cell's only Activ, and the cell holds no Via1 to TopVia1, so no conductor other than the coil closes round the marker (second review case S1). The ring check proves this on each built cell.

Straps
~~~~~~

The stubs, the PCell's TopMetal2 turns and its TopMetal1 leads and underpasses are all as wide as the coil, and each is checked at build time at the record's current against the SG13G2 Process Specification, section 2.15: 15 mA/um for TopMetal1 and 16 mA/um for TopMetal2. The TopVia2 arrays at the crossings each carry the whole current, at 10 mA a via (same section), and the smallest array is checked. A record past any of these stops the build. Within the reader's bounds the limit that binds is TopVia2 up to about 6 um and the TopMetal1 stubs from there, as the PCell puts one TopVia2 in a 2 um turn's crossing, nine at 6 um and 7.5 um and 25 at 10 um. The ring carries no current.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - cell
     - current (mA)
     - stubs (mA at most)
     - turns, TopMetal2 (mA at most)
     - underpasses, TopMetal1 (mA at most)
     - TopVia2 array (vias, mA at most)
   * - coil_input
     - 5
     - 150
     - 160
     - 150
     - 25, 250
   * - coil_load
     - 15
     - 150
     - 160
     - 150
     - 25, 250
   * - coil_load_ct
     - 15
     - 112.5, LC 120
     - 120
     - 112.5
     - 9, 90

Records
~~~~~~~

The inductance is the octagonal current-sheet expression of Mohan et al. (Simple Accurate Expressions for Planar Spiral Inductances), with c1 1.07, c2 2.29, c3 0 and c4 0.19, and the inner and outer diameters that the PCell draws. The outer diameter is d + 2 (nr_r - 1)(s + w + 0.01 um) + 2 w, as each turn outward adds one 10 nm grid step in the PCell's arithmetic. The figures below come from that expression, which ``rfprimitives.models.inductor_model`` holds, as Passive array values shows beside the extracted ones. The load coils are held to the 1.6 to 3.0 nH drain budget of design review R8, the centre-tapped coil by half its value from LA to LB, 1.98 nH at each drain in the differential mode. Two turns of inductor3 would need a 468 um marker for 3.96 nH, past the reader's 400 um bound, so coil_load_ct has four.

.. list-table::
   :header-rows: 1
   :widths: 14 11 7 8 10 10 10 10 12 8

   * - cell
     - PCell
     - turns
     - w, s (um)
     - d (um)
     - least d (um)
     - outer diameter (um)
     - marker (um)
     - cell (um)
     - L (nH)
   * - coil_input
     - inductor2
     - 2
     - 10, 2.1
     - 146.66
     - 91.795
     - 190.88
     - 250.90
     - 258.90 by 260.90
     - 1.300
   * - coil_load
     - inductor2
     - 2
     - 10, 2.1
     - 209.48
     - 91.795
     - 253.70
     - 313.72
     - 321.72 by 323.72
     - 1.980
   * - coil_load_ct
     - inductor3
     - 4
     - 7.5, 2.1
     - 122.70
     - 117.425
     - 195.36
     - 255.38
     - 263.38 by 265.38
     - 3.960

Tests
~~~~~

``tests/test_spiral.py`` builds the three records and holds each drawing to its record. The IND marker is as wide and as high as ``rfprimitives.cells.spiral.marker_size`` gives. On the horizontal line through the marker's centre the TopMetal2 crosses as many times on each side as the record has turns, each crossing as wide as the coil and each gap the spacing and 10 nm. The inner diameter measured there equals the record's within 2 nm and is no less than the PCell's minimum. ``rfprimitives.cells.spiral.minimum_inner_diameter``, the kit's ``inductor_minD``, is held to the PCell's drawing at nine sizes of both PCells, from one to six turns, 2 to 29.99 um wide and 2.1 to 3 um apart: asked for 1 um, the PCell draws that minimum within 2 nm, and 10 nm above it, it draws what was asked.

The test requires one Metal1 piece outside the marker, with no hole, round the marker, and one gap where the closed ring would lie, 5 um wide on the upper side, clear of TopMetal1 and TopMetal2. It requires one ptap tie, the cell's only Activ, with every contact inside it, under the ring, no Via1 to TopVia1 anywhere, and one VSS label on Metal1 over the tie. Each of LA, LB and LC is labelled once, on the metal of its PCell terminal, below the marker, on a stub that reaches the marker's edge and meets its own terminal's pin and no other. The LEF pins lie on TopMetal1, TopMetal2 and Metal1, and TopMetal2 stands in the obstructions. The ring check passes on each built cell and finds a closed Metal1 loop in a copy of each with the gap filled.

Every strap is checked at the record's current, and three variants of coil_input stop the build 0.1 mA past the part that binds them and build at it: 2 um wide at 10 mA (one TopVia2), 6 um wide at 90 mA (TopMetal1 stubs, beside nine TopVia2 of the same 90 mA) and one turn 2 um wide at 32 mA (TopMetal2 leads). A PCell given nr_r as text must stop the generator, and so must a marker other than the record's.

``tests/test_netlist.py`` checks each coil's line, ports and sizes, and ``tests/test_records.py`` holds the reader's bounds just inside and just past each limit with the base case ``tests/cases/coil_limits.yaml``, and the PCell's Wmin, Smin and minNr_t against the reader's lower bounds.

Results
~~~~~~~

The figures below come from ``signoff run signoff/primitives.toml``, which passed, run by ``.ci/run`` in a clean clone beside the shared folder on commit da13bae, on 2026-12-22, with each coil cell's own extraction (Coil extraction) and the pi model of Inductor model.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 46

   * - cell
     - drc
     - lef
     - pex
     - lvs
   * - coil_input
     - pass
     - pass
     - pass
     - pass, one device and three ports, by the kit's KLayout deck
   * - coil_load
     - pass
     - pass
     - pass
     - pass, one device and three ports, by the kit's KLayout deck
   * - coil_load_ct
     - pass
     - pass
     - pass
     - pass, one device and four ports. The kit's deck extracts inductor3 with its terminals in the order LA, LC, LB and the substrate, as the kit's schematic symbol numbers its pins, and the schematic and the model take that order

The ring check passes on each cell. Seven variants built outside the records on commit 7b59d78 passed drc, lef and the ring check: one turn of inductor2 2 um wide at the least d, two turns of inductor3 10 um wide, three turns of inductor2 5 um wide at 3 um spacing, two turns of inductor2 26 um wide, and one turn of inductor2 29.99 um wide at three diameters. On commit e108298, where the reader still took 30 um, one turn 30 um wide failed Slt.c.TM2 at four bends of its turn, which is why the reader stops at 29.99 um. L and Q at the three corners are in Passive array values.
