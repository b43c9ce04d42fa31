Records
=======

Design
------

Each cell is built from one YAML sizing record in ``records/``, a mapping whose ``kind`` selects the schema and whose ``kit`` must name ihp-sg13g2. The reader ``rfprimitives.cells.kinds.read`` loads the file with a safe loader that refuses a key given twice and a list or mapping given as a key. It then checks ``kind`` and ``kit``, every field of the kind's schema in order, the cell name against the file name, and for a mirror the split of its output units and, for a mirror or a reference stack, the fingers of each drawn device. The first fault stops the reader with a ``RecordError`` that names the file, the key and the reason. Each kind's fields and its checks across fields stand in its own cell module, ``rfprimitives/cells/KIND.py``, beside the drawing, and ``rfprimitives/records.py`` holds only what every record shares, the reading, the numbers and units and the field checks. A record that passes holds only sizes and counts within the bounds below, so the build never starts on a size the kit's PCells do not cover.

Lengths are in um on the library's 10 nm grid, currents in amperes, capacitance targets in farads and resistance targets in ohms. Every size has an upper bound. Where the kit states a range, the bound is the kit's. Where it states none, the bound lies well past anything a driver of this kind needs and serves to catch a figure written in the wrong unit or with stray digits.

Numbers and units
-----------------

A number field takes a plain number in the field's unit, as the tables below give it, or a number with a SPICE scale suffix. YAML 1.1 reads a mantissa without a decimal point, such as ``5e-3``, as text, so the reader reads such text as Python's ``float`` reads it. The scale suffixes are those of SPICE, f, p, n, u, m, k, meg, g and t, in either case, so that m and M are both milli and only meg is mega. After the suffix an optional unit word may follow, and it must be the field's own, A for a current, F for a capacitance, ohm for a resistance and m for a length. A length with a suffix is in metres, as SPICE writes lengths, and is handed on in um, so that ``130n`` reads as 0.13. The record that ``read`` and ``validate`` return holds the number read in place of the text, and every bound, grid and check of the tables applies to that number, so that ``4.005u`` is off the 10 nm grid.

.. list-table::
   :header-rows: 1
   :widths: 16 10 22 30 22

   * - field kind
     - unit
     - plain number
     - with a suffix
     - reads as
   * - length
     - um
     - ``4``, ``4.0``, ``4e0``
     - ``4u``, ``4um``, ``4000n``, ``4000nm``, ``0.004mm``
     - 4 um
   * - current
     - A
     - ``0.25e-3``, ``2.5E-4``
     - ``0.25m``, ``0.25mA``, ``0.25MA``, ``250u``, ``250uA``
     - 0.25 mA
   * - capacitance
     - F
     - ``0.56e-12``, ``5.6e-13``
     - ``0.56p``, ``0.56pF``, ``560f``, ``560fF``
     - 0.56 pF
   * - resistance
     - ohm
     - ``3000``, ``3e3``
     - ``3k``, ``3kohm``, ``3kOhm``, ``3e-3meg``
     - 3 kohm
   * - count
     - count
     - ``20``, also quoted as ``"20"``
     - none
     - 20

The SPICE reading holds a few traps. F alone is femto and m alone is milli, so ``1e-12F`` is 1e-27 F and ``4m`` in a length is 4 mm. M is milli too, so ``1Mohm`` is 1 milliohm. A or ohm alone is the unit, so ``1e-3A`` and ``189ohm`` read as written. The tests of the reader hold that the bounds and the array checks refuse ``1e-12F`` as a capacitance target, ``4m`` as a finger width and ``0.189Mohm`` as a resistance target. SPICE takes no space before the suffix, and neither does the reader.

The reader refuses a unit word that is not the field's, other text, ``nan``, ``inf`` and any number too large for a float, and true or false. A count takes digits only, so ``3.0``, ``1e2`` and ``20k`` are not whole numbers. The message names the unit that the field takes and shows the figure spelled as the field takes it, or a fixed example where the text holds no figure.

::

   records/mirror_1to20.yaml: reference_current: '0.25mV' is not a current; the field takes amperes, such as 0.25e-3 or 0.25mA
   records/pair_m1.yaml: unit.fingers: '4k' is not a whole number

An unknown key names the closest known key of its mapping, as the standard library's ``difflib`` finds it, and where none is close the message lists the keys of that mapping.

::

   records/pair_m1.yaml: side_curent: unknown key; did you mean side_current?
   records/mirror_1to20.yaml: bias_resistor.fingers: unknown key; the keys here are width, length

Isolated NMOS
-------------

Kind ``isolated_nmos``, one sg13_lv_nmos in an isolated well.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 50

   * - field
     - unit
     - lower
     - upper
     - source of the bounds
   * - cell
     - name
     -
     -
     - equal to the file name without ``.yaml``
   * - kind
     - name
     -
     -
     - ``isolated_nmos``
   * - kit
     - name
     -
     -
     - ``ihp-sg13g2``
   * - device.finger_width
     - um
     - 0.30
     - 10
     - lower, the narrowest finger that holds a contact row, Cnt.a plus twice Cnt.c of the SG13G2 Layout Rules. Upper, the SG13_dev nmos PCell's technology parameters (nmos_maxW), which bound the single finger width ws, the PCell's w divided by ng
   * - device.length
     - um
     - 0.13
     - 10
     - the SG13_dev nmos PCell's technology parameters (nmos_minL, nmos_maxL)
   * - device.fingers
     - count
     - 1
     - 100
     - upper, the SG13_dev nmos PCell's technology parameters (nmos_maxNG)
   * - drain_current
     - A
     - above 0
     - 0.1
     - the library's bound. The record takes 1 mA, and a figure in mA read as A is refused

Cascode mirror
--------------

Kind ``cascode_mirror``, the 1:5 and 1:20 mirrors. Fields ``cell``, ``kind`` and ``kit`` are as for the isolated NMOS.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 50

   * - field
     - unit
     - lower
     - upper
     - source of the bounds
   * - reference_current
     - A
     - above 0
     - 0.01
     - the library's bound. The records take 0.25 mA, and a figure in mA read as A is refused
   * - ratio
     - count
     - 1
     - 100
     - the library's bound. The largest mirror of the source paper is 1:100
   * - reference_units
     - count
     - 1
     - 8
     - the library's bound. The records use one or two
   * - dummies
     - count
     - 0
     - 4
     - the library's bound, units at each end of each row. The records use one
   * - unit.finger_width
     - um
     - 0.30
     - 10
     - as device.finger_width
   * - unit.length
     - um
     - 0.13
     - 10
     - as device.length
   * - unit.fingers
     - count
     - 1
     - 100
     - as device.fingers, common-source row
   * - unit.cascode_fingers
     - count
     - 1
     - 100
     - as device.fingers, common-gate row
   * - bias_resistor.width
     - um
     - 0.50
     - 1000
     - lower, Rppd.a of the SG13G2 Layout Rules. Upper, the SG13_dev rppd PCell's technology parameters (rppd_maxW)
   * - bias_resistor.length
     - um
     - 0.50
     - 1000
     - lower, Rppd.e of the SG13G2 Layout Rules. Upper, the SG13_dev rppd PCell's technology parameters (rppd_maxL)

The output units, ratio times reference units, must be even so that they split on both sides of the reference. The generator draws each output half, the reference and the dummies at each row end as one nmos PCell, so each of these devices must stay within nmos_maxNG. The reader refuses a record past any of them and names ``unit.fingers`` for the common-source row or ``unit.cascode_fingers`` for the common-gate row.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - device
     - fingers in one PCell
     - upper
   * - output half
     - ratio times reference_units over 2, times the row's fingers
     - 100
   * - reference
     - reference_units times the row's fingers
     - 100
   * - dummies
     - dummies times the row's fingers
     - 100

Reference stack
---------------

Kind ``reference_stack``, the reference stack of the driver's 1:20 mirror, whose output stack is the M1 pair and the M2 devices. Its fields are those of the cascode mirror without ``ratio``, with the same units and bounds, and fields ``cell``, ``kind`` and ``kit`` are as for the isolated NMOS.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 50

   * - field
     - unit
     - lower
     - upper
     - source of the bounds
   * - reference_current
     - A
     - above 0
     - 0.01
     - as for the cascode mirror. The record takes 0.25 mA
   * - reference_units
     - count
     - 1
     - 8
     - as for the cascode mirror. The record uses one
   * - dummies
     - count
     - 0
     - 4
     - as for the cascode mirror, units at each end of each row
   * - unit.finger_width
     - um
     - 0.30
     - 10
     - as device.finger_width
   * - unit.length
     - um
     - 0.13
     - 10
     - as device.length
   * - unit.fingers
     - count
     - 1
     - 100
     - as device.fingers, M_ref's row
   * - unit.cascode_fingers
     - count
     - 1
     - 100
     - as device.fingers, M_refcas's row
   * - bias_resistor.width
     - um
     - 0.50
     - 1000
     - as for the cascode mirror
   * - bias_resistor.length
     - um
     - 0.50
     - 1000
     - as for the cascode mirror

With no output halves, any count of reference units is taken. The reference and the dummies at each row end are each one nmos PCell, so reference_units times a row's fingers and dummies times a row's fingers must each stay within nmos_maxNG, 100, and the reader names ``unit.fingers`` or ``unit.cascode_fingers`` as it does for the mirror. A ``ratio`` key is refused as unknown.

Common-centroid pair
--------------------

Kind ``common_centroid_pair``, the pairs ``pair_m1`` and ``pair_pmos``. Fields ``cell``, ``kind`` and ``kit`` are as for the isolated NMOS.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 50

   * - field
     - unit
     - lower
     - upper
     - source of the bounds
   * - device
     - name
     -
     -
     - ``sg13_lv_nmos`` or ``sg13_lv_pmos``
   * - unit.finger_width
     - um
     - 0.30
     - 10
     - as device.finger_width of the isolated NMOS
   * - unit.length
     - um
     - 0.13
     - 10
     - as device.length of the isolated NMOS
   * - unit.fingers
     - count
     - 2
     - 100
     - even, so that a unit starts and ends on a source stripe. Upper, nmos_maxNG, and the dummy at each end, one PCell of dummies times the unit's fingers, is held to it too
   * - units
     - count
     - 1
     - 50
     - the library's bound, units of each side. The driver's M1 pair has 20
   * - dummies
     - count
     - 0
     - 4
     - the library's bound, dummy units at each end of the row. The records use one
   * - side_current
     - A
     - above 0
     - 0.1
     - the library's bound, the DC current of each side. The driver's M1 takes 5 mA
   * - source
     - name
     -
     -
     - ``port`` for a source port S, or the rail of the body, ``VSS`` for an NMOS and ``VDD`` for a PMOS

Output device
-------------

Kind ``output_device``, the driver's M2 ``m2_device``. Fields ``cell``, ``kind`` and ``kit`` are as for the isolated NMOS, and ``device`` has the same fields and bounds, except that ``device.fingers`` must be even and at least 2, so that both end stripes are sources and the drain comb is symmetric about the middle. ``drain_current`` is bounded at 0.1 A, as for the isolated NMOS.

cap_cmim array
--------------

Kind ``cap_cmim_array``, the arrays ``cap_dc_in``, ``cap_dc_out``, ``cap_bypass`` and ``cap_decap``. Fields ``cell``, ``kind`` and ``kit`` are as for the isolated NMOS.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 50

   * - field
     - unit
     - lower
     - upper
     - source of the bounds
   * - target
     - F
     - above 0
     - 1e-9
     - the library's bound, the capacitance the driver plans
   * - unit.width, unit.length
     - um
     - 2.40
     - 28.8
     - the library's bounds. Below 2.40 um the kit's cmim PCell draws a top plate 1.26 um wide, under TM1.a of the SG13G2 Layout Rules. Above 28.8 um the bottom plate, 0.6 um round the MIM, passes the 30 um of Slt.c, and the library draws no slits
   * - rows, columns
     - count
     - 1
     - 20
     - the library's bound
   * - dummy_ring
     - true or false
     -
     -
     - a ring of dummy units round the array, plates on VSS
   * - current
     - A
     - above 0
     - 0.1
     - the library's bound, the largest DC or RMS RF current through the plates

Within these sides a unit's area lies within MIM.f and MIM.g. The unit's capacitance is taken from the SG13G2 Process Specification, section 2.12, as 1.5 fF/um2 over its area and 40 aF/um over its perimeter. Rows times columns must be the nearest whole number of units to the target, and that number of units must lie within 2 percent of it. The MIM that the array draws, its dummy ring included, may not exceed 174800 um2, MIM.gR of the SG13G2 Layout Rules, which the kit's deck counts over every cell of a run, so a larger array could never be placed.

rppd array
----------

Kind ``rppd_array``, the arrays ``res_input``, ``res_feedback``, ``res_cascode_feed`` and ``res_bias``. Fields ``cell``, ``kind`` and ``kit`` are as for the isolated NMOS.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 50

   * - field
     - unit
     - lower
     - upper
     - source of the bounds
   * - target
     - ohm
     - above 0
     - 1e6
     - the library's bound, the resistance the driver plans
   * - unit.width, unit.length
     - um
     - 0.50
     - 1000
     - as bias_resistor of the cascode mirror
   * - series, parallel
     - count
     - 1
     - 50
     - the library's bound
   * - dummies
     - count
     - 0
     - 4
     - the library's bound, dummy units at each end of the row, tied to VSS
   * - current
     - A
     - above 0
     - 0.1
     - the library's bound, the largest DC or RMS RF current through the array

A unit's resistance is taken from the SG13G2 Process Specification, section 2.8, and the kit's rppd model: 260 ohm/sq over a width 12 nm wider than drawn, as the model has it where section 2.8 gives 6 nm, and 35 ohm um at each end. The array's nominal resistance, a unit times series over parallel, must lie within 1 percent of the target. The current of each branch, the record's current over parallel, must stay within 1.2 mA/um of the unit's width (section 2.8).

Spiral inductor
---------------

Kind ``spiral_inductor``, the coils ``coil_input``, ``coil_load`` and ``coil_load_ct``, each drawn by the kit's inductor2 or inductor3 PCell. Fields ``cell``, ``kind`` and ``kit`` are as for the isolated NMOS. Width, spacing and inner diameter are the PCell's w, s and d, and turns is its nr_r.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 50

   * - field
     - unit
     - lower
     - upper
     - source of the bounds
   * - pcell
     - name
     -
     -
     - ``inductor2`` or ``inductor3``
   * - turns
     - count
     - 1
     - 48
     - lower, the PCell's minNr_t, 1 for inductor2 and 2 for inductor3. Upper, each turn adds at least twice the least width and spacing, 8.2 um, to the IND marker, whose bound is 400 um
   * - width
     - um
     - 2.0
     - 29.99
     - lower, the PCell's Wmin. Upper, just under the 30 um of Slt.c of TopMetal1 and TopMetal2 in the SG13G2 Layout Rules, as the PCell draws no slits. The kit's deck flags a one-turn coil 30 um wide at the bends of its turn and passes one of 29.99 um
   * - spacing
     - um
     - 2.1
     - 400
     - lower, the PCell's Smin. Upper, the IND marker's bound
   * - inner_diameter
     - um
     - 14.76
     - 340
     - lower, the least inner diameter of any width, spacing and turns, and each record is held to its own below. Upper, the IND marker's bound less the marker's 60 um margin
   * - current
     - A
     - above 0
     - 0.1
     - the library's bound, the largest DC or RMS RF current in any turn or terminal. The driver's coils take 15 mA

The PCell itself draws whatever it is given, so the reader holds each record to what the PCell draws as asked.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - check
     - reason
   * - inductor3 with an even number of turns
     - three turns break TM2.b, and the kit's Magic setup also takes only an even count
   * - inner diameter at least ``inductor_minD`` of the width, spacing and turns
     - the PCell raises a smaller d to that minimum without a word and labels the value asked for, so the layout and the schematic would differ. ``rfprimitives.cells.spiral.minimum_inner_diameter`` is the kit's ``inductor_minD`` of the sg13g2_pycell_lib utility functions on the PCell's 5 nm grid, and the spiral tests hold it to the PCell's drawing at nine sizes of both PCells
   * - IND marker at most 400 um wide
     - the driver's area row, 160000 um2, is a square of 400 um. The marker is the outer turn's diameter and 30 um on each side, as ``rfprimitives.cells.spiral.marker_size`` computes it from the PCell's arithmetic

Spiral records refused on these checks read::

   records/coil_load_ct.yaml: turns: 3 is odd; inductor3 needs an even number of turns (three turns break TM2.b)
   records/coil_input.yaml: inner_diameter: 91.79 um is below 91.795 um, the least inner diameter of inductor2 at this width, spacing and turns, which the PCell would draw in its place

Coil pair
---------

Kind ``coil_pair``, the test cell ``coil_pair_test``. It names two ``spiral_inductor`` records of the project, ``first`` and ``second``, the centre distance between them in um, and whether the second is mirrored. The least distance keeps both shield rings and the Metal1 space between them, 290.53 um for coil_input and coil_load, and the greatest is 1000 um. Coupling describes the cell.

Refused records
---------------

The reader refuses a file that is missing or is not valid YAML, a top level that is not a mapping, an unknown key, a missing field and a key given twice. It refuses a value of the wrong type anywhere, such as a list or mapping where a name or number belongs, a true or false where a number belongs, text in a number field that is no number of the field's unit, a number written with a decimal point, even 3.0, an exponent or a suffix where a count belongs, or a list or mapping given as a key. It refuses a length off the 10 nm grid, any value below its lower bound or above its upper bound, an infinite or undefined number, an odd count of output units, an odd finger count in a pair's unit or an output device, an odd turn count of inductor3, an inner diameter that the inductor PCell would raise, a pair's source tied to the rail of the other body, a device of more than 100 fingers, a passive array whose units miss its target, and an rppd branch past its current density. It refuses a kit other than ihp-sg13g2, so that ``kit: nokit`` stops the reader on ``kit``, and a cell name that differs from the file name. A key that cannot be named, such as a list given as a key, is reported as ``record``.

::

   records/mirror_1to20.yaml: unit.fingers: the common-source output half would be one nmos PCell of 110 fingers, above the kit's 100
