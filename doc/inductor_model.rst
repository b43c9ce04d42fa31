Inductor model
==============

The kit has no model for its inductor2 and inductor3 spirals, and Magic cannot extract one, so the project writes its own pi model. ``rfprimitives/models/inductor_model.py`` computes every value in Python and writes the SPICE library ``build/models/inductors.lib`` (``make models``, also built by ``make``), which signoff reads through ``spice.include``. The library repeats each expression of the Python model in SPICE, so that a bench and the Python figures agree.

Design
------

The model follows the geometry that the SG13_dev PCell draws. The series branch is the current-sheet inductance and a series resistance from the top metals and the TopVia2 arrays. Each end of the coil has an oxide capacitance to a substrate node, and a resistance and capacitance from that node to the substrate port.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - element
     - inductor2
     - inductor3
   * - series inductance
     - ``LS`` from LA
     - ``LSA`` from LA and ``LSB`` to LB, coupled by ``KAB``
   * - series resistance
     - ``RS`` to LB
     - ``RSA`` and ``RSB``, half each, and ``RSC`` for the stub to LC
   * - oxide
     - ``COXA``, ``COXB``, half of C_ox each
     - a quarter at LA and LB and half at LC
   * - substrate
     - ``RSUBA``, ``CSUBA`` and ``RSUBB``, ``CSUBB``
     - the same shares at LA, LC and LB

inductor3 is two pi sections in series, which is why its centre tap takes half of the oxide and substrate.

Geometry
--------

The PCell snaps w and d down to 10 nm and s to 5 nm, raises a diameter under its minimum (``inductor_minD``) silently, and draws each turn pitch 10 nm wider than w + s. The model does the same and refuses a diameter under the minimum, since the PCell would label the value asked for. With p = w + s + 0.01 um,

- the inner diameter across the flats is d, and the outer diameter is d + 2 (n - 1) p + 2 w,
- each turn's centre line is a regular octagon of diameter d + w + 2 k p across the flats,
- the TopMetal1 leads run nw + (n - 1) s + 31 um each, and each of the n - 1 crossings puts one strand on TopMetal1,
- a crossing and each lead end carry a TopVia2 array of m by m cuts, m = floor((w + 0.06) / 1.96), 2n arrays in all,
- a one-turn inductor2 has TopMetal2 leads and no TopVia2, and inductor3 adds a 31 um TopMetal2 stub to LC.

The drawn length of each metal, its area over its width, follows from these in closed form. ``tests/test_inductor_model.py`` draws the PCell at six sizes (one to four turns, both PCells) and holds the diameters to 6 nm, both lengths to 0.2 percent and the cut count exactly. The closed form stays within 0.12 percent of the drawing at every size tried. The minimum diameter is checked against the PCell drawn at d = 1 um at five sizes.

Inductance
----------

The series inductance is the current-sheet expression of Mohan et al. (Simple Accurate Expressions for Planar Spiral Inductances, current-sheet approximation, octagonal coefficients c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19),

L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2),

with d_avg and rho the mean and the fill ratio of the inner and outer diameters above. It holds neither the leads nor the crossings. inductor3 splits it into two halves. Each half holds one side of every turn, so it is taken as a spiral of n/2 turns at twice the pitch whose centre lines lie midway between the coil's turns, from d + p to d_out - p. Its current-sheet value is L_half, and the mutual inductance is M = (L - 2 L_half) / 2, so that LA to LB sees L. A sum of partial inductances of centre-line filaments, without the crossings and leads, run once outside the project on five inductor3 sizes of two to six turns, gave k within 0.03 of this split (0.59 against 0.57 for two turns, 0.74 against 0.77 for four).

The inductance is compared with the sum of the partial inductances of the drawn segments, which ``rfprimitives.models.partial_inductance`` takes from the PCell as drawn (Coil coupling, Inductance of one coil). The segment sum lies 4.8 to 6.3 percent below the current sheet for the six coils of that section, and 5.5, 5.6 and 4.8 percent below the model for coil_input, coil_load and coil_load_ct in a run at commit 7521429. ``test_model_against_segment_sum`` in ``tests/test_partial_inductance.py`` holds the model's inductance of each coil record within 8 percent of its segment sum, the bound that section sets out. For the four turns of coil_load_ct the segment sums give halves of 1.085 and 1.086 nH with k = 0.736, against 1.119 nH and 0.769 from the split above. No test holds the split to the segment sums.

Series resistance
-----------------

Each metal contributes its sheet resistance times its squares, the drawn length over the width less the line width delta, times a skin-effect factor. Each TopVia2 array adds 1.1 ohm over its cut count. The sheet resistances follow their temperature coefficients, and the TopVia2 arrays, for which section 2.14 gives none, stay at their 27 C value.

The skin-effect factor is t / t_eff at the operating frequency, with the skin depth delta = sqrt(rho / (pi f mu0)) and rho the sheet resistance times the thickness at the temperature. The two expressions in use give the two Q bounds.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - bound
     - effective thickness
     - scored for
   * - lower Q
     - delta (1 - exp(-t / delta)), the current under one face
     - gain, P1dB and current
   * - upper Q
     - 2 delta (1 - exp(-t / (2 delta))), the current under both faces
     - K and input reflection, at the cold corner

At 5.25 GHz and 27 C delta is 1.26 um in TopMetal2 and 1.32 um in TopMetal1, and the factor is 2.62 and 1.94 at the lower bound and 1.71 and 1.43 at the upper. Because delta shrinks with the resistivity, the cold coil loses less than the sheet resistance does. At -40 C the resistance at either bound is 0.81 to 0.85 of its own 27 C value, where the sheet alone gives 0.75. Against the value scored for gain, the lower bound at 27 C, the cold upper bound is 0.55 for the two-turn coils, inside the 0.50 to 0.57 that design review N5 names, and 0.576 for the four-turn ``coil_load_ct``, just over it.

The library gives the resistance at the subcircuit's ``frequency`` and at ``temper``. It does not use ``hertz``, which is zero in a transient run and would put the DC resistance there.

Oxide and substrate
-------------------

No metal is drawn under the coil, so every metal level and the STI are oxide between the coil and the silicon. The model sums the whole height of section 2.16 under TopMetal2, 11.23 um, with the relative permittivity of section 1.1, figure 1.1.1 (4.1 for the oxide and 3.95 for the STI). TopMetal2 sees this stack over its drawn area, the tap stub included. The TopMetal1 that no TopMetal2 covers sees the 6.43 um under TopMetal1. Fringing is not included.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - rows of section 2.16
     - thickness (um)
     - permittivity
     - under TopMetal1
   * - TILTM2
     - 2.80
     - 4.1
     - no
   * - TTM1, as oxide
     - 2.00
     - 4.1
     - no
   * - TILDTM1
     - 0.85
     - 4.1
     - yes
   * - TMET5, TMET4, TMET3, TMET2, as oxide
     - 4 x 0.49
     - 4.1
     - yes
   * - TILD4, TILD3, TILD2, TILD1
     - 4 x 0.54
     - 4.1
     - yes
   * - TMET1, as oxide
     - 0.42
     - 4.1
     - yes
   * - TILD0
     - 0.64
     - 4.1
     - yes
   * - TSTI
     - 0.40
     - 3.95
     - yes
   * - in all
     - 11.23
     - 2.7427 um at 1
     - 6.43, 1.5720 um at 1

The isolator rows alone would give 6.45 um and 1.745 times the capacitance (design review N4), and a test holds the model to the whole height.

The substrate is the spreading resistance rho / (4 a) of a disc of the outer octagon's area on a half-space, with rho = 50 ohm cm from section 2.13, and its capacitance from the same region, C = eps_si rho / R. The epitaxial layer is 3.75 um thick, far thinner than the coil's radius, and is left out. The substrate holds no temperature dependence.

SPICE library
-------------

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - parameter
     - default
     - meaning
   * - ``w``, ``s``, ``d``
     - 10u, 2.1u, 150u
     - the PCell's width, spacing and inner diameter in metres, as the netlist passes them
   * - ``nr_r``
     - 2
     - turns
   * - ``shunt``
     - 1
     - 0 leaves out the oxide and substrate branches, for the own extraction
   * - ``frequency``
     - 5.25e9
     - the frequency of the skin effect
   * - ``upper_q``
     - 0
     - 1 takes the upper Q bound

The ports are ``LA LB SUB`` for inductor2 and ``LA LB LC SUB`` for inductor3. The library cannot refuse a geometry, so a diameter under the minimum is raised as the PCell raises it, and the Python model and the record reader refuse it.

Python interface
----------------

Lengths are in um, as in the records.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - function
     - returns
   * - ``diameters(pcell, w, s, d, nr)``
     - inner and outer diameter across the flats
   * - ``geometry``, ``segment_lengths``, ``minimum_diameter``
     - the drawn lengths, cut counts and the kit's minimum diameter
   * - ``inductance_h``, ``halves``
     - L from LA to LB, and inductor3's L_half, M and k
   * - ``resistance_ohm(..., frequency, temperature_c, q_bound)``
     - the series resistance at either bound
   * - ``oxide_capacitance_f``, ``substrate_resistance_ohm``, ``substrate_capacitance_f``
     - the shunt elements in all
   * - ``shunt_network``
     - each port's oxide, substrate resistance and substrate capacitance, for the own extraction
   * - ``q_factor``, ``port_q``, ``self_resonance_hz``
     - w L / R, -Im Y / Re Y at LA with LB and the substrate grounded, and where that admittance turns capacitive

Results
-------

The figures below are for the geometries of the records ``coil_input``, ``coil_load`` and ``coil_load_ct``, all with s = 2.1 um, from ``python -m rfprimitives.models.inductor_model --coil ...`` at 531a2b9. Q is w L / R at 5.25 GHz, port Q holds the substrate loss as well, and each pair gives the lower and the upper bound. C_ox is 40.08, 53.52 and 54.75 fF, and the self-resonance with LB and the substrate grounded is 43.7, 30.7 and 26.5 GHz, at every temperature and either bound.

.. list-table::
   :header-rows: 1
   :widths: 28 8 10 16 16 16

   * - coil
     - T (C)
     - L (nH)
     - R (ohm)
     - Q
     - port Q
   * - ``coil_input``, inductor2, w 10, d 146.66, 2 turns
     - 27
     - 1.300
     - 3.93, 2.67
     - 10.9, 16.1
     - 10.3, 14.9
   * -
     - -40
     - 1.300
     - 3.31, 2.17
     - 13.0, 19.7
     - 12.2, 18.1
   * -
     - 85
     - 1.300
     - 4.44, 3.09
     - 9.7, 13.9
     - 9.2, 13.0
   * - ``coil_load``, inductor2, w 10, d 209.48, 2 turns
     - 27
     - 1.980
     - 5.15, 3.46
     - 12.7, 18.9
     - 11.2, 16.0
   * -
     - -40
     - 1.980
     - 4.33, 2.81
     - 15.1, 23.3
     - 13.1, 19.1
   * -
     - 85
     - 1.980
     - 5.82, 4.01
     - 11.2, 16.3
     - 10.0, 14.0
   * - ``coil_load_ct``, inductor3, w 7.5, d 122.7, 4 turns
     - 27
     - 3.960
     - 10.09, 7.01
     - 13.0, 18.6
     - 10.8, 14.6
   * -
     - -40
     - 3.960
     - 8.58, 5.81
     - 15.2, 22.5
     - 12.4, 17.0
   * -
     - 85
     - 3.960
     - 11.33, 8.02
     - 11.5, 16.3
     - 9.7, 13.1

The halves of ``coil_load_ct`` are 1.119 nH each with M = 0.861 nH, k = 0.77, and its tap stub has 0.12 ohm.

Tests
-----

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - check
     - compared with
   * - diameters, lengths and cuts
     - the kit's PCell drawn at six sizes, and its minimum diameter at five
   * - inductance and resistance at 27, -40 and 85 C, both bounds
     - a hand calculation in the test for the 1.98 nH coil, from the drawn lengths, the sheet resistances, their coefficients and the skin expressions
   * - oxide and substrate
     - a hand calculation, and the isolator rows alone, 1.74 times the capacitance
   * - cold upper bound against the scored value (N5)
     - 0.50 to 0.57, and the hand figures
   * - library against Python
     - ngspice at four sizes and three temperatures: series R and L, the oxide at 10 MHz, the whole Y11, inductor3's half, mutual inductance with its sign and tap, the minimum diameter and the self-resonance
   * - transient against AC
     - a 1.33 nH coil with 0.688 pF in series resonance at 5.25 GHz, at 27 and -40 C, within 0.1 dB, and the same with a ``hertz`` resistance, which must read over 0.5 dB high
   * - limits
     - w, s, d and turns just inside and just past the PCell's limits, temperature just past -40 and 125 C, and garbled values
   * - oxide capacitance of coil_input and coil_load, built from their records (N4)
     - Magic's capacitance of the whole cell less that of a copy without the coil, within 10 percent, and the self-resonance with Magic's figure in place of the oxide's, within 5 percent
   * - inductance of each coil record
     - the segment sum of its drawn segments, within 8 percent, in ``tests/test_partial_inductance.py``

The ngspice runs use the kit's ``.spiceinit`` with ``PDK=ihp-sg13g2``. Run at 1d78d37, the two gains agreed to 0.0005 dB at 27, -40 and 85 C (9.708 dB at 27 C), and the ``hertz`` resistance read 1.53 dB high.

The comparison with Magic is ``test_oxide_capacitance_and_resonance_against_magic`` in ``tests/test_inductor_model.py``. Its figures below were printed by a run of the same calculation at commit 7521429. The oxide of the isolator rows alone, 1.74 times the model's, lies outside the 10 percent, and the test requires that too.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - coil
     - Magic, cell less copy (fF)
     - model oxide (fF)
     - self-resonance, model (GHz)
     - with Magic's figure (GHz)
   * - ``coil_input``
     - 39.18
     - 40.08
     - 43.7
     - 44.2
   * - ``coil_load``
     - 52.88
     - 53.52
     - 30.7
     - 30.9

Not in the model
----------------

The model leaves out the fringing capacitance, the inductance of the leads and of the tap stub, the capacitance where a TopMetal1 strand crosses under TopMetal2, the temperature dependence of the TopVia2 arrays and of the substrate, and the process spread of every value.
