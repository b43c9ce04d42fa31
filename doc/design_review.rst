Design review
=============

The review of the plan for the cascode driver and its flow left nine faults after duplicates were merged. Each fix is part of the plan, and no limit was eased. The last column names the test or run in this project that covers the finding. A row whose part is not built yet names the test or run that will cover it.

This release builds the 1:5 and 1:20 cascode mirrors, the guard ring, the isolated NMOS well, the common-centroid pair, the multi-finger output device, the cap_cmim and rppd arrays, the strap check and the ring check. Rows R5, R6 and R7 are covered by them, and the characterisation of the pair and the output device gives R1 and R8 the devices as drawn.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 25 25 23

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - The gain budget counted on about twice the transconductance that the kit's models give.
     - high
     - Twenty fingers of 4 um at 5 mA reach only 30 to 34 mS instead of 60 mS. At ss_hot_low, with a drain load of 75 to 100 ohm and a 50 ohm shunt at the input, no device width reaches 10 dB gain and -10 dB input reflection together. 80 um gives 4.3 dB, and 240 um gives 7.8 dB at -9.0 dB reflection.
     - M1 and M2 get 40 to 80 fingers of 4 um. An output L-section presents 200 to 340 ohm at the drain, and a reactive input L-section raises the input to 150 to 250 ohm. The budget is recomputed from the kit's transconductance at ss_hot_low.
     - Not built yet. A transconductance and gain budget run on the driver's schematic at the three corners, kept as a test with its figures. The devices as drawn are characterised in Characterisation, from ``make characterise`` on commit c64c4e8: one side of ``pair_m1``, 80 fingers of 4 um at 5 mA, gives 51.97 mS at ss_hot_low on the schematic and on the extracted netlist, and ``m2_device`` gives 40.50 mS.
   * - R2
     - The feedback network of the cascode gate acted as a lossy shunt, and the stability factor could not show the fault that the network is there for.
     - high
     - With both M2 gates on one bypassed node, the drain-to-gate R-C network costs 0.8 to 2.7 dB in band. With 100 pH of gate route on M2, K drops to -0.56 near 20 GHz at ss_hot_low. Neither the optimiser's netlist nor the extraction holds that inductance, so K read above 3 and the optimiser would have removed the network.
     - Each M2 gate has its own feed and local bypass. The optimiser's netlist and the project's extracted netlist carry the RF route inductance at 1 pH per um, and the gain budget includes the network's in-band loss.
     - Not built yet. A K run with and without the M2 gate-route inductance, and a test that the project's extraction adds the route inductances.
   * - R3
     - The driver's sign-off run did not fit the CI time.
     - high
     - Magic extracts each finger as a device. One 40-sample transient rejection run and a P1dB search of about ten levels at three corners and three frequencies, repeated for the planted fault, took about 58 minutes on two cores before DRC, LVS and the other benches.
     - P1dB uses a staircase of input levels inside one transient for each corner and frequency. Rejection is measured over one 10 MHz period after settling. Fingers may be merged in the project's extraction once a second simulation agrees. Each bench's budget is fixed from a timed run on a stand-in netlist.
     - Not built yet. The timed stand-in runs in the CI budget table, and the comparison of merged and per-finger extraction.
   * - R4
     - The planted 1:1 mirror fault could not make the P1dB row fail.
     - high
     - When the ratio is cut by enlarging the reference and M1 keeps its size, M1 runs at 0.31 mA and its gain rises by up to 7.6 dB with drive, so there is no 1 dB compression point. A P1dB script that then stops with an error gives signoff an error, which does not count as a caught fault.
     - The finger counts of M1 and M2 follow from the mirror ratio, so 1:1 reduces each to one unit, with -19.3 dB gain and -19.3 dBm compression at tt. When no compression point exists, the P1dB script prints a failing figure and the reason.
     - Not built yet. The two planted faults on ``spec:gain`` and ``spec:op1db`` in ``signoff/cascode_driver.toml``, and a test of the P1dB script on a curve without compression.
   * - R5
     - The mirror's reference stack did not track the drain voltage of M1.
     - medium
     - With the cascode gate on VDD, a reference diode-connected at its own drain is starved, with M1 at 2.8 mA and the IBIAS node at 4.9 V at ss_hot_low. With the gate of M_ref taken from the top of the stack, the reference cascode sits in triode 30 to 76 mV below the drain of M1, and M1 carries 3.6 percent too much at ff_cold_high, over the ratio limit. The quiescent supply current also understates the current at rated output, 11.99 mA at -1 dBm output at ff_cold_high.
     - The gate of M_ref is tied to the top of the reference stack. VCAS is derived from the reference current and placed inside the range where M_ref and M_refcas both stay saturated. The mirror ratio is held on the block's own bias at every corner. The supply row is stated as quiescent, and the P1dB bench reports the current at -1 dBm output.
     - Rows ``mirror_1to5_ratio`` and ``mirror_1to20_ratio`` at tt, ss_hot_low and ff_cold_high, on each mirror biased as the driver biases it, in the benches ``mirror5`` and ``mirror20`` of ``signoff run signoff/primitives.toml``. The current at -1 dBm output is not built yet and will be printed by the driver's P1dB bench.
   * - R6
     - A cell that holds only a ring can never pass LVS.
     - medium
     - Signoff treats ptap1 and ntap1 as wiring and fails a cell whose schematic has no device. A guard ring or isolated well cell of its own would stay pending for good and hold back every release.
     - Rings are signed off only inside cells that hold devices, and their closure is proven by the project's ring check.
     - Rings signed off inside the mirror cells and the isolated NMOS cell. Closure by the ring check, its tests in ``tests/test_ring_check.py``, and the guard-ring fault in ``signoff/primitives.toml``.
   * - R7
     - The Metal1 stripes of the transistor PCell exceeded the current density limit.
     - medium
     - Each source and drain stripe of sg13_lv_nmos is Metal1 0.16 um wide and carries at most 0.36 mA (SG13G2 Process Specification, section 2.15). At 5 mA in 20 fingers each stripe carries 0.5 mA, and the plan checked only its own straps.
     - The strap check includes the PCell stripes. A stripe current of 2I/ng must stay at or below 0.36 mA, or Metal2 and Via1 run along the whole length of each stripe.
     - ``tests/test_straps.py``, with stripe currents just past 0.36 mA and a worked calculation for one device written in the test, and ``tests/test_layout.py``, where a cell whose stripes would carry 0.363 mA stops the build.
   * - R8
     - The drain capacitance excluded most of the planned 2 to 4 nH range.
     - medium
     - The output L-section alone puts 303 fF on the drain at 100 ohm. With M2, the inductor and the wiring the drain holds 404 to 504 fF, which resonates with 1.8 to 2.3 nH, and 4 nH would tune near 4 GHz.
     - The load inductance is bounded by a drain capacitance budget, now 1.6 to 3.0 nH, and the optimiser and the geometry of the inductor model test use that range.
     - Not built yet. The drain capacitance budget table in the driver's documentation, checked against the resonance of the schematic. The drain of ``m2_device`` as drawn holds 92.1 fF on the schematic and 161.5 fF extracted at ss_hot_low, 50.5 fF of the wiring being the source comb beside the drain comb, from ``make characterise`` on commit c64c4e8, in Characterisation.
   * - R9
     - The datasheet and the driver's Verilog-A model needed figures that ``make`` cannot produce.
     - medium
     - Signoff writes its figures only after the benches, into a folder that each run clears. A datasheet built by ``make`` before sign-off has no figures, and a model written from the record alone would differ from the transistor cell by about 5 dB.
     - Datasheets and the driver's model are the last step of ``make check`` and read that run's report. Neither is committed.
     - Not built yet. A test that the datasheet step fails on a missing report and names the run it read.

Second review
-------------

A later review of the plan found two further faults. Neither is built yet, and both are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 20 36 28 12

   * - id
     - finding
     - failing case
     - fix
     - status
   * - S1
     - The closed shield ring around each inductor is a shorted turn, and no model holds it.
     - A two-turn gate coil of 1.3 nH and 85 um mean radius, inside a closed Metal1 ring 10 um wide at 120 um radius, couples about 0.3 nH to the ring. The ring has about 0.6 nH and 8 ohm, so it reflects about 1.7 - j4.3 ohm into the coil at 5.25 GHz. The coil loses about 10 percent of its inductance and its Q falls from 10 to about 6.4. Input reflection at ff_cold_high moves from -12.8 dB to about -8.6 dB, while the pi model without the ring still passes.
     - Each shield ring is cut once and tied to VSS at one point. The ring check requires exactly that one gap and no other closed metal loop around a coil.
     - The case holds: ``ngspice -b benches/review/shield_ring.sp``, the coil, ring and coupling alone at 5.25 GHz, gives 1.17 nH against 1.30 nH, Q 6.43 against 10 and 1.72 - j4.25 ohm reflected. The ring check's rule is built, with cases for a ring cut once, closed, cut twice, missing, bridged through vias and paired with a closed loop on another metal in ``tests/test_ring_check.py``. The coils are built with their shield rings cut once, and ``make ring-check`` passes coil_input, coil_load, coil_load_ct and coil_pair_test with the line "in its shield ring cut once".
   * - S2
     - No netlist holds the magnetic coupling between the input and load coils.
     - With k = 0.02 between the 1.3 nH input coil and the 1.98 nH load coil at 5.25 GHz, the reverse admittance is about 0.38 mS. Through the 52.6 mS of M1 over about 7 mS at the drain, this moves the gate admittance by about 2.9 mS against a matched total of 18 mS. Input reflection at ff_cold_high can move from -12.8 dB to about -8.3 dB, past the -10 dB limit, and K falls. The schematic and the extracted netlist both leave this path out.
     - The segment-sum calculation gives the mutual inductance between every pair of coils and coil halves on the placed layout. These are written as coupling elements into the extracted netlist and into the optimiser's netlist.
     - Not built yet. Listed in ``signoff/pending``.

Review at the first landing
---------------------------

The first cells were reviewed by cutting rings and garbling records on the cells that ``make`` built at 8651d42. Two faults were found in what had landed. Case N3 of the same review came with the common-centroid pair and is below. Cases N1, N2, N4 and N5 came with the coil parts and stand in the last table.

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 25 25 23

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - The ring check proved one enclosing ring for each gate, not each ring.
     - high
     - A 0.5 um slot across the inner ptap ring, the ntap diffusion or the outer ptap ring of ``isolated_nmos``, ``mirror_1to5`` or ``mirror_1to20`` passed in 36 of 36 cuts. Only cuts across the NWell ring were caught. The check took any closed ptap ring as enough and never looked at the ntap diffusion, and the planted fault opened every ring at once.
     - Each of the four rings of the isolated well is proven closed on its own, in its nesting, and a PMOS needs its own closed ntap ring. A tie or NWell shape drawn as an open ring anywhere in the cell is a finding, and each finding names the ring and the point where it is open. A second planted fault leaves out one side of the outer ptap ring only.
     - ``tests/test_ring_check.py``, with each ring of an isolated NMOS opened alone by a slot on each side, a deleted side and a corner gap, a PMOS ntap ring opened, and 84 single-ring cuts on ``isolated_nmos``, ``mirror_1to5`` and ``mirror_1to20`` built in the test. The faults ``ring_segment_deleted`` and ``outer_ring_side_deleted`` in ``signoff run signoff/primitives.toml``.
   * - L2
     - Records had no upper bounds and one type hole.
     - medium
     - Of 200 garbled copies of ``records/mirror_1to20.yaml``, 192 were refused with the file and the key named. Seven with a size of a metre or more, such as a bias resistor 1.5e6 um wide or a finger 5e6 um wide, were accepted and the build was still running after 120 s. A list given for ``kind`` stopped the reader with a Python traceback.
     - Every size and count has an upper bound, the range of the kit's SG13_dev PCells where the kit states one (10 um finger width and gate length, 100 fingers a device, 1000 um of rppd width and length), and otherwise a bound stated in the schema. The fingers of each device that a mirror draws as one PCell are bounded too. A value or key of the wrong type is a record error that names the key. Records lists every bound and its source.
     - ``tests/test_records.py``, with a value just past each bound refused and the bound accepted, the fingers of each drawn device at 100 and past it, a list for ``kind``, ``kit`` and ``cell``, a mapping for a number, a list and a mapping given as a key, and 200 garbled copies of ``records/mirror_1to20.yaml`` from a fixed seed, each refused with the file named or read within every bound, the first 20 that read built.
   * - N3
     - The 1:1 mirror fault cannot be drawn as a common-centroid pair.
     - medium
     - At 1:1 each side of the M1 pair is one unit. With a unit of three fingers, six fingers have no arrangement in one row that gives both sides the same centroid, so the faulted build would end in an error, which catches nothing.
     - A unit has an even number of fingers, and the record reader refuses an odd count. The pair is drawn in two-finger cells that go ABBA. Where a side has an odd number of cells, each end of the row holds a one-finger cell of A and one of B, which at one unit of two fingers a side is ABBA by finger.
     - ``tests/test_pair.py`` draws the pair at one and at five units a side, with units of two and of four fingers, and holds the two centroids found from the drawn gates within 1 nm, a dummy at each end and both sides wired alike. ``tests/test_records.py`` and ``tests/test_pair.py`` refuse three fingers a unit. The driver's record and its planted 1:1 fault are not built yet, and the driver's mirror record ``mirror_1to20`` still has a unit of three fingers, so the fault's own build stays open with the driver in ``signoff/pending``.

Review of the passive arrays
----------------------------

The cap_cmim and rppd arrays were reviewed as built on commit 7343660, by reading the generators, records, netlist writers, ring check and value benches against the plan and the kit documents, and by running builds, ``signoff extract``, ``signoff sim`` and ngspice in a separate checkout. All arrays passed drc, lvs, pex and lef and the ring check there. Twelve faults were found.

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 25 25 23

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - P1
     - The reported Q of the capacitor arrays was wrong by 13 to 77 times.
     - high
     - The extraction held no wire resistance, so Q counted only the 55 mOhm that the kit's model puts in series with each unit. At tt cap_dc_in read 3990 against 51.6 with ``parasitics = "rc"``, cap_dc_out 7011 against 179, cap_bypass 1165 against 90 and cap_decap 552 against 13.5.
     - The passive arrays are extracted with resistance in ``signoff/primitives.toml``, and the manual's Q comes from that extraction.
     - ``tests/test_passive_values.py``, where cap_bypass extracted with resistance must read Q under 500 against the model's 1160, and the values table of ``make values`` in Primitives.
   * - P2
     - ``res_bias`` at 1.65 kohm disagreed with the bias resistor that Mirror bias leg chose for the 1:20 mirror.
     - medium
     - In the mirror_1to20 schematic with its bias resistor replaced by res_bias, the least saturation margin of M_ref and M_refcas over the three corners fell from 85 to 39 mV, at M_refcas at ss_hot_low, and VCAS left the middle of its window. No figure of the plan gives 1.65 kohm.
     - ``res_bias`` is one unit of 2 by 11.1 um, 1470 ohm at tt, the value of Mirror bias leg. In the same schematic with that unit, an ngspice run at the three corners on commit b49ea22 gives margins of 99.5, 122.9 and 80.7 mV for M_ref and 94.4, 81.5 and 113.5 mV for M_refcas at tt, ss_hot_low and ff_cold_high, a least margin of 80.7 mV, and a ratio deviation of 2.19 to 2.43 percent.
     - ``tests/test_records.py`` holds the record within 1 percent of its target. The mirror run above was made once outside the tests.
   * - P3
     - The capacitor arrays' own loop inductance sat in the M2 gate path and nothing saw it.
     - medium
     - TOP left the array on a TopMetal1 bus right of it and BOTTOM on a Metal5 bus left of it, so current crossed the whole array. For cap_bypass a partial-inductance sum gave 40 to 60 pH, and 79 pH at the plan's 1 pH/um, a series resonance of 13 to 18 GHz, inside the 0.1 to 20 GHz range of the stability row.
     - TOP and BOTTOM leave at one edge side by side, with the TopMetal1 bus over a Metal5 bus of the same width right of the array, so the loop closes inside the cell. The inductance of the new path was not computed, and the driver's own check of route inductance has to count the path from each port into its array.
     - ``tests/test_cap_array.py``, which fails a cell whose TOP and BOTTOM labels lie more than 2 um apart or whose buses overlap by less than 90 percent, tried at 1.99, 2.0 and 2.01 um and at 90 percent and just under, and three planted copies of cap_bypass: the TOP bus on the left, the TOP bus moved 1 um and the BOTTOM label moved 3 um. The route inductance stays with the driver, listed under ``cascode_driver`` in ``signoff/pending``.
   * - P4
     - A guard ring with no contacts passed every check.
     - medium
     - With every contact of its ring removed, cap_bypass and res_input still passed drc, lvs and the ring check.
     - The ring check requires a contact within 1 um of every point of every closed ptap and ntap ring.
     - ``tests/test_ring_check.py``, with a ptap and an ntap ring without contacts, stretches without contacts of 1.9 and 2.1 um, the contacts of each ring of isolated_nmos and pair_pmos removed, and those of the rings of res_input and cap_bypass removed.
   * - P5
     - ``cap_decap`` fell under 20 pF at ff_cold_high.
     - low
     - 20 units gave 20.1 pF at tt and 18.1 pF at ff_cold_high, where cap_bcs takes 10 percent off.
     - 24 units, 24.1 pF at tt.
     - The values table of ``make values`` in Primitives.
   * - P6
     - The resistor bench read the current out of A.
     - low
     - A unit wired from A to VSS beside the array still read 188.7 ohm.
     - The bench reads the current into B and fails where it differs from the current out of A.
     - ``tests/test_passive_values.py``, with unequal currents in both orders and the netlist of res_input with one unit wired from A to VSS.
   * - P7
     - Via arrays of more than 3 by 3 cuts broke V1.b1.
     - low
     - ``res_feedback`` at 3.5 mA, a valid record, built and gave 84 V1.b1 violations in drc.
     - A via array of more than 3 by 3 takes the 0.29 um space of V1.b1 and Vn.b1 in one direction.
     - ``tests/test_drawing.py``, and a drc and lvs run of res_feedback at 3.5 mA in a scratch project on commit b49ea22, which passed.
   * - P8
     - The library's rppd figure used the 6 nm width delta of the specification where the kit's model adds 12 nm.
     - low
     - At 0.5 um width the library's figure lay 1.1 to 1.2 percent under the model's, past the record's 1 percent.
     - The library follows the model's 12 nm and says so. The hand calculation of the tests keeps the specification's 6 nm.
     - ``tests/test_passive_values.py``, where the schematic of res_input must agree with the library's figure within 0.01 percent and with the hand calculation within 0.5 percent.
   * - P9
     - The plan's 57 fF feedback capacitor had no record.
     - low
     - A single unit of 6.1 um built and passed drc and lvs at 57.4 fF.
     - ``cap_feedback``, one unit of 6.1 um.
     - ``signoff run signoff/primitives.toml`` and the values table of ``make values``.
   * - P10
     - ``cap_bypass`` was rated for 2 mA.
     - low
     - From M2's gate-to-drain capacitance and the feedback branch, about 2.1 to 2.5 mA RMS flows near the compression point.
     - The record states 3 mA.
     - The strap check at build time.
   * - P11
     - The dummy ring of the DC blocks cost more than it bought.
     - low
     - cap_dc_in took 2968 um2 and Q 52 with the ring against 694 um2 and Q 291 without, for matching that the kit's model puts under 0.1 percent.
     - The DC blocks have no dummy ring. The ring stays a feature of the generator.
     - ``tests/test_cap_array.py`` builds ringed variants of cap_dc_in, cap_dc_out and cap_feedback beside the records. The values table of ``make values`` gives the DC blocks without the ring.
   * - P12
     - The value table's script said that a figure printed twice was an error, and it accepted one printed twice with the same value.
     - low
     - A log with the resistance printed twice as 1650 passed.
     - The script's text says what it does, that a figure printed twice with two values is an error, as for the characterisation.
     - ``tests/test_passive_values.py``, with a figure printed as 1650 and 1651, which fails.

Review cases of the coil parts
------------------------------

Cases N1, N2, N4 and N5 of the review of the plan belong to the spiral inductor, its pi model, the coupling between coils and the own extraction, and came with them.

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 25 25 23

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - N1
     - The extracted netlist that signoff judges cannot hold couplings or route inductance.
     - high
     - Signoff refuses an own extraction with any element but kit devices, resistors and capacitors, so top-level couplings and route inductors would fail sign-off.
     - Each coil stays a kit-named instance whose model signoff reads through ``spice.include``, and the couplings go into the benches as coupling lines on the flattened names of the series elements inside each coil instance, written by ``make couplings``.
     - The own extraction, tried in a scratch configuration, was refused with a route inductor and a coupling line in it ("LROUTE is no kit device, resistor or capacitor; K1 is no kit device, resistor or capacitor") and taken without them. ``signoff run signoff/primitives.toml`` passes lvs and pex of coil_input, coil_load and coil_load_ct with the own extraction. ``tests/test_couplings.py`` runs the coupling file in ngspice across instances. The test cell ``coil_pair_test``, coil_input and coil_load at 300 um centres, runs its bench with the coupling file through ``signoff run``: signoff keeps the coupling line as written, and the bench reads -23.07 pH at the three corners against the segment sum's -23.07 pH, and 0 on a second instance without the file. The route inductance of the driver is not built and stands with the driver in ``signoff/pending``.
   * - N2
     - Nothing checked the sign of the mutual inductance.
     - high
     - Two 1.3 nH halves at the closest spacing give M = -21 pH wound alike and +21 pH mirrored, and a wrong sign moves input reflection the other way to S2's case while every other test passes.
     - The segment sums give M signed from LA to LB, and three tests hold its sign.
     - ``tests/test_partial_inductance.py`` and ``tests/test_couplings.py``: the segment sum of two coils joined as one path equals L1 + L2 + 2M, and L1 + L2 - 2M with the second reversed; a mirrored pair read from GDS flips the sign at the same size within 2 percent, -21.2 pH for two 1.3 nH halves with their markers touching; and ngspice gives V2 / (j w I1) = M with its sign within 1e-4, on stand-in inductors and on the model's own subcircuits.
   * - N4
     - No test checked the pi model's oxide and substrate branch.
     - medium
     - Summing only the isolator rows of section 2.16 gives 6.45 um instead of 11.23 um and 1.74 times the oxide capacitance.
     - The model sums the whole height and states it.
     - ``tests/test_inductor_model.py``: the isolator rows alone give 1.745 times the whole height's plate capacitance and 1.45 times the capacitance with its fringe. Since review case V3 the model is held to a field solution of the band of turns, which holds the fringe, and the isolator-only height falls outside the test's 10 percent. The comparison with Magic's 39.18 fF that first stood here held two figures without fringe, as V3 below says.
   * - N5
     - Scoring with the lower Q was not a safe bound for K and S11, and the coil resistance ignored temperature.
     - medium
     - TopMetal2's 3800 ppm/K makes the cold coil's resistance about half the scored value.
     - The model follows the metals' temperature coefficients and states a lower and an upper Q bound, and the library's ``upper_q`` parameter selects the upper one. At either bound alone the resistance at -40 C is 0.81 to 0.85 of its 27 C value, since the skin depth shrinks with the resistivity; against the scored value, the lower bound at 27 C, the cold upper bound is 0.55 for the two-turn coils and 0.576 for coil_load_ct, just over the review's 0.57.
     - ``tests/test_inductor_model.py``: R at 27, -40 and 85 C at both bounds against a hand calculation, and the cold upper bound of the 1.98 nH coil against the scored value within 0.50 to 0.57. The optimiser's scoring test is not built, as the optimiser is not.

Review of the primitives' landing
---------------------------------

The primitives that landed at 7521429 were run on inputs that no test of the project held: records drawn at random inside the reader's bounds, a first trial of the library as a new designer makes it, and a second calculation of each reported figure. Cases V1 and V2 came with the generator sweep and the generated sign-off configuration, and V3 and V4 with the coils' fringe and the arrays' second calculation of Q. V5, the sizing netlist, comes with the driver's sizing and is listed in ``signoff/pending`` as ``tests:plan:driver_sizing``.

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 25 25 23

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - Records inside the reader's bounds drew cells that fail the kit's DRC.
     - high
     - 4 of 229 random accepted records failed. ``pair_m1`` at 2.5 mA a side, ``pair_m1`` with two dummies and 0.3 um gates of 9.23 um, and two ``isolated_nmos`` records broke V1.b, and ``mirror_1to20`` with 0.26 um gates broke M1.b.
     - Each cut array is now placed on the 5 nm grid once and its cuts at whole pitches from the first. Snapping each cut alone had rounded neighbours apart to 0.215 um, under V1.b's 0.22 um. The mirror's bias-resistor wire now covers both the rppd terminal and the riser's pad, which had left a 0.12 um notch. The sweep found more and each is mended in the generator or the reader. The mirror's X bridge is sized for the output current, a 1.4 um mirror unit is no longer refused by a rounding error, the isolated NMOS refuses fingers too short for its pads (under 1.38 um) instead of drawing them, and the reader refuses a cap_cmim array above MIM.gR's 174800 um2.
     - ``make sweep`` in ``make check`` builds the 100 records of ``tests/cases/sweep/``, copies of the landed records with one to three fields moved to each bound of the reader and each limit of the strap check, the five cases above among them. It runs the ring check and ``signoff run signoff/sweep.toml --only drc,lvs,pex,lef`` on them. On commit 4dfed14 every case passed the ring check and drc, pex and lef, and lvs passed 199 of 200 items. The open item is the 36-turn coil, whose diameter the kit's LVS deck misreads, and it stands in ``signoff/pending`` as a fault of the tool. ``tests/test_sweep.py`` holds the sweep to its generator, each kind's least and greatest value of every bounded size, and the 9 records in ``tests/cases/sweep/refused/`` to the build's refusal with its reason.
   * - V2
     - A designer's new record was never signed off, and ordinary numbers were refused.
     - medium
     - A record added to ``records/`` built, and ``make check`` printed SIGNOFF PASS without judging it, as the sign-off cell list was written out in ``signoff/primitives.toml``. The record test's fixed list of names failed, and ``5e-3`` was refused as "not a number".
     - ``make config`` writes ``signoff/primitives.cells.toml`` from the records, with each cell's ports, its extraction and its value and characterisation benches, and ``make check`` fails while that file is out of date. ``make cell RECORD=records/NAME.yaml`` signs off one cell alone. The reader takes any number that Python's ``float`` reads, SPICE suffixes with the field's own unit, and names the closest key of a misspelt one.
     - ``tests/test_configuration.py`` copies a record under a new name with one size changed into a scratch project, runs ``make config`` and ``make cell`` there, and finds the cell in the generated list and judged by signoff's drc and lvs. It also holds the committed lists current with ``records/`` and ``tests/cases/sweep/``, and the check's failure on a stale or missing list. ``tests/test_records.py`` takes the project's records from the folder and holds every accepted spelling, a wrong unit for each kind of field, and the closest-key message.
   * - V3
     - The coils' oxide capacitance held no fringe, and its second calculation held none either.
     - high
     - For a 10 um line over 11.23 um the fringe is as large as the plate term. The model gave 40.08 fF for coil_input and 53.52 fF for coil_load, and Magic's 39.18 fF, which the N4 test held it to, was its area term alone.
     - The model's oxide is the Yuan and Trick expression for a line over a plane, plate and fringe, with the band of turns as one line where the turns shield each other's facing edges. ``rfprimitives.models.oxide_field`` solves the Laplace equation over the band's cross-section as a second calculation. Magic gave no perimeter term because the PCell's TopMetal1 and TopMetal2 fill blocks, which Magic's technology reads as obstructions on each metal's plane, border every edge of the coil, and Magic adds the term only on an edge to empty space.
     - ``tests/test_oxide_field.py`` holds the solver to an exact layered plate, a wide strip and Hammerstad's microstrip within 1 percent. ``tests/test_inductor_model.py`` holds the model for coil_load within 10 percent of the field solution and fails the isolator-only height and the plate alone, and holds Magic's area-only figure. On commit 00d92b8 C_ox is 83.80 and 110.98 fF for coil_input and coil_load against 88.25 and 117.36 fF from the field solution, and the self-resonance of coil_load is 26.4 GHz. Inductor model gives the table with each run.
   * - V4
     - The cap_cmim arrays' Q had no second calculation.
     - medium
     - Magic places each unit's resistance at one point, and a plate-resistance grid gave 0.66 to 3.5 times its series resistance.
     - ``rfprimitives.extraction.plate_grid`` reads the TOP and BOTTOM nets from the drawn layout through Metal5, the MIM top plate, Vmim, TopVia1 and TopMetal1, meshes them at 0.5 um at most into a resistor grid from the sheet and via resistances of the SG13G2 Process Specification, spreads the MIM's capacitance over the nodes and solves the complex nodal matrix at 5.25 GHz. Where it disagrees with the value bench, Primitives gives the grid's figure as the array's Q. Magic reaches a single unit's bottom plate at one point and misses most of the Metal5 bus between rows, and has no resistance in Vmim and the top plate.
     - ``tests/test_plate_grid.py`` holds the solver to a strip's rho L / W, two unequal branches in both orders, a plate fed along one edge against the distributed RC line, and garbled layouts. ``tests/test_passive_values.py::test_q_cross_check`` extracts cap_decap, runs the value bench and the grid, and holds the grid's R at 3.42 times the bench's within 5 percent, so that a change on either side is caught. On commit f4395ac the grid gives Q 174, 482, 45.5, 4.05 and 1656 for cap_dc_in, cap_dc_out, cap_bypass, cap_decap and cap_feedback against the bench's 251, 755, 60.4, 13.7 and 1457.
