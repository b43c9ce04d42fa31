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

No metal is drawn under the coil, so every metal level and the STI are oxide between the coil and the silicon. The model sums the whole height of section 2.16 under TopMetal2, 11.23 um, with the relative permittivity of section 1.1, figure 1.1.1 (4.1 for the oxide and 3.95 for the STI). TopMetal2 sees this stack, the tap stub included, and the TopMetal1 that no TopMetal2 covers sees the 6.43 um under TopMetal1.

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

Each line of the coil is taken as a line over a ground plane, the silicon's surface, and its capacitance holds the plate and the fringe. The expression is that of Yuan and Trick (A Simple Formula for the Estimation of the Capacitance of Two-Dimensional Interconnects in VLSI Circuits, IEEE Electron Device Letters, 1982) for a line of width w and thickness t whose underside lies at h over the plane in one dielectric,

C / (eps0 eps_ox) = w/h + 0.77 + 1.06 (w/h)^0.25 + 1.06 (t/h)^0.5,

with eps_ox = 4.1 and h the stack's height at that permittivity, 11.245 um under TopMetal2 and 6.445 um under TopMetal1. Over TopMetal2 the oxide ends at the metal's top, and the passivation and air lie above it, so the part of the capacitance that lies above the line is taken in air. That part is the one of a thin strip in Hammerstad's microstrip expression (Equations for Microstrip Circuit Design, European Microwave Conference, 1975), (1 - F) / 2 times the first three terms, with F = (1 + 12 h/w)^(-1/2), plus 0.04 (1 - w/h)^2 where w is under h. TopMetal1 lies under 5.8 um of oxide and is taken in oxide all round. The model leaves out the passivation's 1.5 um of oxide and 0.4 um of nitride over TopMetal2, which puts it about 5 percent under the field solution below.

The turns lie 2.11 um apart, a fifth of the height, so each shields the facing edge of the next. The facing edges hold almost no fringe, and the gap between them holds almost the field that metal there would. The model therefore takes the band of n turns as one line of width n w + (n - 1)(p - w), p the turn pitch, whose length is the drawn TopMetal2 over n. The field solution of coil_load's two turns lies 0.15 percent under that of one solid band of their whole width. The tap stub of inductor3 is one TopMetal2 line, and the uncovered TopMetal1 of the leads and crossings is one TopMetal1 line of its area over w. A TopMetal1 strand beside the band in a crossing keeps the fringe of its shielded edge, which the model and the field solution both count.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - line, aF per um of its length
     - width (um)
     - plate of the metal
     - model
     - field solution
   * - band of two turns of 10 um (coil_input, coil_load)
     - 22.11
     - 64.56
     - 130.55
     - 139.85
   * - band of four turns of 7.5 um (coil_load_ct)
     - 36.33
     - 96.85
     - 176.56
     - 187.07
   * - TopMetal2 line of 7.5 um (coil_load_ct's tap stub)
     - 7.5
     - 24.21
     - 81.63
     - 89.77
   * - TopMetal1 line of 10 um
     - 10
     - 56.32
     - 148.66
     - 139.99

With the fringe the coils hold about twice their plate figure, 83.80 fF against 40.08 fF for coil_input and 110.98 fF against 53.52 fF for coil_load. The isolator rows alone would give 6.45 um, 1.74 times the plate (design review N4) and 1.45 times the whole with the fringe, which grows less than the plate as the height falls. A test holds the model to the whole height.

The oxide is split over the ports as the pi sections share it, half at LA and LB for inductor2, and a quarter at LA and LB and half at LC for inductor3.

The substrate is the spreading resistance rho / (4 a) of a disc of the outer octagon's area on a half-space, with rho = 50 ohm cm from section 2.13, and its capacitance from the same region, C = eps_si rho / R. The epitaxial layer is 3.75 um thick, far thinner than the coil's radius, and is left out. The substrate holds no temperature dependence. Each oxide branch reaches the substrate port through its share of this network, so the port sees less than the oxide at 5.25 GHz. For coil_load the LA branch shows 19.7 fF there, against 14.6 fF with the plate alone.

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
   * - ``oxide_capacitance_f(..., rows, fringe)``
     - the oxide capacitance in all, over the given rows of the stack, with the fringe or, with ``fringe=False``, the plate alone
   * - ``line_capacitance_f_per_um(w, t, h, cover)``
     - plate and fringe of one line per um, the part above it at the cover's permittivity
   * - ``substrate_resistance_ohm``, ``substrate_capacitance_f``
     - the substrate's elements in all
   * - ``shunt_network``
     - each port's oxide, substrate resistance and substrate capacitance, for the own extraction
   * - ``q_factor``, ``port_q``, ``self_resonance_hz``
     - w L / R, -Im Y / Re Y at LA with LB and the substrate grounded, and where that admittance turns capacitive

Results
-------

The figures below are for the geometries of the records ``coil_input``, ``coil_load`` and ``coil_load_ct``, all with s = 2.1 um, from ``python -m rfprimitives.models.inductor_model --coil inductor2,10,2.1,146.66,2 --coil inductor2,10,2.1,209.48,2 --coil inductor3,7.5,2.1,122.7,4`` at commit 00d92b8. Q is w L / R at 5.25 GHz, port Q holds the oxide and the substrate loss as well, and each pair gives the lower and the upper bound.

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
     - 9.9, 14.1
   * -
     - -40
     - 1.300
     - 3.31, 2.17
     - 13.0, 19.7
     - 11.6, 16.9
   * -
     - 85
     - 1.300
     - 4.44, 3.09
     - 9.7, 13.9
     - 8.8, 12.4
   * - ``coil_load``, inductor2, w 10, d 209.48, 2 turns
     - 27
     - 1.980
     - 5.15, 3.46
     - 12.7, 18.9
     - 10.2, 14.1
   * -
     - -40
     - 1.980
     - 4.33, 2.81
     - 15.1, 23.3
     - 11.8, 16.6
   * -
     - 85
     - 1.980
     - 5.82, 4.01
     - 11.2, 16.3
     - 9.2, 12.6
   * - ``coil_load_ct``, inductor3, w 7.5, d 122.7, 4 turns
     - 27
     - 3.960
     - 10.09, 7.01
     - 13.0, 18.6
     - 9.8, 12.9
   * -
     - -40
     - 3.960
     - 8.58, 5.81
     - 15.2, 22.5
     - 11.1, 14.8
   * -
     - 85
     - 3.960
     - 11.33, 8.02
     - 11.5, 16.3
     - 8.9, 11.7

C_ox and the self-resonance with LB and the substrate grounded are the same at every temperature and either bound. The last two columns are the model of commit 6347177, before it held the fringe, the figures that the same command printed at 531a2b9. The series L, R and Q did not change.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - coil
     - C_ox (fF)
     - self-resonance (GHz)
     - port Q at 27 C
     - C_ox without fringe (fF)
     - self-resonance without fringe (GHz)
   * - ``coil_input``
     - 83.80
     - 37.5
     - 9.9, 14.1
     - 40.08
     - 43.7
   * - ``coil_load``
     - 110.98
     - 26.4
     - 10.2, 14.1
     - 53.52
     - 30.7
   * - ``coil_load_ct``
     - 106.84
     - 23.5
     - 9.8, 12.9
     - 54.75
     - 26.5

Without the fringe the port Q at 27 C was 10.3, 14.9 for coil_input, 11.2, 16.0 for coil_load and 10.8, 14.6 for coil_load_ct. The halves of ``coil_load_ct`` are 1.119 nH each with M = 0.861 nH, k = 0.77, and its tap stub has 0.12 ohm.

Through signoff, ``make values VALUED="coil_input coil_load coil_load_ct"`` with ``PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk`` at commit 00d92b8 measures the series element between LA and LB, -1 / Y12 at 5.25 GHz, on the schematic at tt and on the own extracted netlist at the three corners. The table is its ``build/values/table.rst``.

.. list-table::
   :header-rows: 1
   :widths: 18 22 14 14 10 11 11

   * - cell
     - figure
     - model
     - schematic, tt
     - tt
     - ss_hot_low
     - ff_cold_high
   * - coil_input
     - L (nH)
     - 1.300
     - 1.300
     - 1.301
     - 1.301
     - 1.301
   * - coil_input
     - Q
     - 10.9 to 16.1
     - 10.9
     - 10.9
     - 9.6
     - 13.0
   * - coil_load
     - L (nH)
     - 1.980
     - 1.980
     - 1.982
     - 1.982
     - 1.982
   * - coil_load
     - Q
     - 12.7 to 18.9
     - 12.7
     - 12.7
     - 11.2
     - 15.1
   * - coil_load_ct
     - L (nH)
     - 3.960
     - 3.896
     - 3.892
     - 3.893
     - 3.892
   * - coil_load_ct
     - Q
     - 12.9 to 18.6
     - 14.4
     - 14.4
     - 12.7
     - 17.2

In a pi section -1 / Y12 is the series branch alone, so the two-turn coils read as before. The open centre tap of coil_load_ct keeps its oxide branch in the two-port, and the larger oxide moves its L from 3.904 to 3.892 nH and its Q from 13.9 to 14.4 at tt, against the figures of commit af38928 in the Primitives manual (Passive array values).

Field solution and Magic
------------------------

``rfprimitives.models.oxide_field`` is the second calculation of the oxide. It solves the Laplace equation div(eps grad phi) = 0 by finite differences over the cross-section of the band of turns, each turn 3 um thick with its underside 11.23 um over the silicon's surface, which is the ground plane at 0 V. The rows of section 2.16 below the metal take the permittivities of ``rfprimitives.layout.technology``, the oxide reaches the metal's top and fills the gaps between the turns, and over it lie the passivation of section 2.16, 1.5 um of oxide and 0.4 um of nitride at 6.6 (figure 1.1.1), and then air. The grid is rectilinear, its lines run through every edge and interface, and its step grows from 50 nm at each by 15 percent of the distance. The open sides and top, with no normal field, lie at forty times the structure's size. scipy's sparse direct solver takes the potentials, and the capacitance per unit length is the field energy at 1 V. The coil's figure is the band's capacitance per um times the drawn TopMetal2 over the number of turns, with the tap stub and the uncovered TopMetal1 as single lines. Halving the step to 25 nm moves the band by 0.015 percent, and a step of 100 nm by 0.04 percent.

.. code-block:: none

   python -m rfprimitives.models.oxide_field --coil pcell,w,s,d,turns [--coil ...] [--no-cover]

The table holds the oxide capacitance of the two drivers' coils by each calculation. The model and the field solution are from ``python -m rfprimitives.models.inductor_model --coil ...`` and ``python -m rfprimitives.models.oxide_field --coil inductor2,10,2.1,146.66,2 --coil inductor2,10,2.1,209.48,2`` at commit 00d92b8. The Magic figures are the calculation of ``test_magic_credits_the_coil_metal_only_its_area`` in ``tests/test_inductor_model.py``, printed by a run of the same code at commit 00d92b8. Magic extracts the cell built from its record, the same cell without the TopMetal1 and TopMetal2 fill blocks, and the copy without the coil, and each figure is a cell's total less the copy's, which holds the stubs' 3.23 fF. The area term is the drawn TopMetal2 area times 3.233 aF/um2 and the uncovered TopMetal1 area times 5.649 aF/um2, the values of the kit's Magic technology.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - oxide capacitance (fF)
     - ``coil_input``
     - ``coil_load``
     - run
   * - model, plate and fringe
     - 83.80
     - 110.98
     - ``python -m rfprimitives.models.inductor_model``, 00d92b8
   * - field solution, with the passivation
     - 88.25
     - 117.36
     - ``python -m rfprimitives.models.oxide_field``, 00d92b8
   * - field solution, air over the metal
     - 84.56
     - 112.36
     - the same with ``--no-cover``, 00d92b8
   * - Magic, as the PCell draws the coil (its area term alone)
     - 39.18
     - 52.88
     - the Magic test's calculation, 00d92b8
   * - Magic's area term from the drawn areas
     - 40.16
     - 53.62
     - the same
   * - Magic without the fill blocks, with its perimeter term
     - 102.16
     - 136.18
     - the same
   * - model without the fringe, the former figure
     - 40.08
     - 53.52
     - the model of 6347177, as printed at 531a2b9

The model lies 5.0 and 5.4 percent under the field solution, the passivation's share, and 1 percent under it with air over the metal. With the drawn lengths of the PCell that the test measures, the field solution gives 88.27 and 117.39 fF.

Magic credited the coil metal with none of its perimeter term because of the PCell's fill blocks. The inductor PCell draws TopMetal1 and TopMetal2 fill blocks (datatype 23) over the whole marker, and the kit's Magic technology reads each as an obstruction type on that metal's plane wherever the metal is not. Every edge of the turns then borders the obstruction rather than empty space. Magic's default perimeter capacitance, the 31.175 aF/um of TopMetal2 and 37.383 aF/um of TopMetal1 to the substrate, is given only to an edge whose outside is space (``ExtTechSimplePerimCap`` in Magic's source, Magic 8.3.629 on this machine). So every edge of the coil got no fringe, and the 39.18 fF was its area term, within 2.4 percent. The N4 comparison therefore held a plate against a plate. Made-up layouts, run through the same Magic script in a scratch folder, show it. A TopMetal2 bar 10 um by 1000 um gives 95.30 fF, its area term of 32.33 fF and the perimeter term of its 2020 um of edge. The same bar under a TopMetal2 fill block gives 32.33 fF, and with a fill block along each long edge alone 32.95 fF, the area term and its two 10 um ends. A fill block 4 um off the bar, not touching it, leaves the 95.30 fF. PWell.block and NoRCX over the bar, which the PCell also draws, change nothing.

Without the fill blocks Magic credits the perimeter term, but its figure comes out 16 percent above the field solution. Magic lets a neighbouring shape of the same net shield an edge only where the two face each other along the grid. Two such bars 2.1 um apart and joined at one end give 135.08 fF upright, where the facing edges keep 9 percent of their fringe, and 192.05 fF when the same two bars are drawn at 45 degrees, where the facing edges keep all of it. Half of an octagon's sides are at 45 degrees. About 22 fF of coil_load's 136.18 fF is therefore fringe on facing edges that the next turn shields, and without it Magic's figure, about 114 fF, lies within 3 percent of the field solution. That is an estimate, not Magic's figure, so the comparison holds Magic's figures as Magic gives them and the test holds the model to the field solution.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - self-resonance (GHz) with the oxide of
     - ``coil_input``
     - ``coil_load``
   * - the model
     - 37.5
     - 26.4
   * - the field solution
     - 37.2
     - 26.1
   * - Magic without the fill blocks
     - 36.4
     - 25.5
   * - Magic as drawn, or the plate alone
     - 44.0, 43.7
     - 30.8, 30.7

The self-resonance is the model's, with each oxide figure in place of its own, from the same run of the test's calculation.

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
     - a worked calculation in the test for the 1.98 nH coil, from the drawn lengths, the sheet resistances, their coefficients and the skin expressions
   * - oxide, plate and fringe, and substrate
     - the expressions worked step by step for the 1.98 nH coil, the plate alone, and the isolator rows alone, 1.74 times the plate and 1.45 times the whole
   * - the line expression
     - Yuan and Trick's unchanged with the cover at 4.1, less with air or a thinner line, and Hammerstad's narrow-strip term below w = h
   * - cold upper bound against the scored value (N5)
     - 0.50 to 0.57, and the worked figures
   * - library against Python
     - ngspice at four sizes and three temperatures: series R and L, the oxide at 10 MHz, the whole Y11, inductor3's half, mutual inductance with its sign and tap, the minimum diameter and the self-resonance
   * - transient against AC
     - a 1.33 nH coil with 0.688 pF in series resonance at 5.25 GHz, at 27 and -40 C, within 0.1 dB, and the same with a ``hertz`` resistance, which must read over 0.5 dB high
   * - limits
     - w, s, d and turns just inside and just past the PCell's limits, temperature just past -40 and 125 C, and garbled values
   * - oxide capacitance and self-resonance of coil_load (N4, V3)
     - the field solution of its band times the lengths drawn by the PCell, within 10 percent, and the self-resonance with that figure in place of the model's, within 5 percent. The model on the isolator rows alone and the model without the fringe must lie outside, and the latter's self-resonance too
   * - Magic on coil_input and coil_load, built from their records
     - as drawn, Magic's area term within 3 percent and under 0.6 of the field solution. Without the fill blocks, more by at least the perimeter term of the band's two outer edges, and between the field solution and 1.2 times it
   * - the field solution, ``tests/test_oxide_field.py``
     - a plate across the whole width through three dielectrics, exactly. A strip of no thickness 20 h wide against Palmer's fringing, and microstrips of no thickness against Hammerstad's expressions, w = h in vacuum and w = h, 2 h and 4 h on oxide with air above, each within 1 percent. Two turns against one band, the step halved, the passivation and the isolator rows. Garbled cross-sections, a grid one node over its limit, and the order of layers and conductors
   * - inductance of each coil record
     - the segment sum of its drawn segments, within 8 percent, in ``tests/test_partial_inductance.py``

The ngspice runs use the kit's ``.spiceinit`` with ``PDK=ihp-sg13g2``. Run at 1d78d37, the two gains agreed to 0.0005 dB at 27, -40 and 85 C (9.708 dB at 27 C), and the ``hertz`` resistance read 1.53 dB high.

Each closed form in ``tests/test_oxide_field.py`` lies within 1 percent of the field solution at the test's step, and leaving out the fringe or the air over the strip misses it by 5 percent or more, so the tests see a factor of two. The plate through three dielectrics agrees to one part in 10^9.

Not in the model
----------------

The model leaves out the passivation over TopMetal2 (about 5 percent of the oxide), the inductance of the leads and of the tap stub, the capacitance where a TopMetal1 strand crosses under TopMetal2, the coupling between turns, the temperature dependence of the TopVia2 arrays and of the substrate, and the process spread of every value. The fringe takes each turn's neighbour as at the same potential, which holds for the capacitance to the silicon and not for the turns' own coupling. The band of turns taken as one line holds while the turns lie closer than the height. Against the field solution, at a step of 100 nm, the model lies 6 to 7 percent low at 2.11 um spacing, within 6 percent at 6 and 10 um, and 5 to 15 percent high at 20 um, for two turns of 10 um, three of 5 um and four of 7.5 um.
