Coil coupling
=============

Design
------

Two coils of the driver couple through their fields, and a coupling of 0.02 between the input and the load coils moves the input reflection by several dB (second review, case S2). A coupling of the wrong sign moves it the other way while every other test still passes (Design review of the architecture, case N2). ``rfprimitives.models.partial_inductance`` therefore computes the signed mutual inductance of the coils as they are drawn and placed, and ``rfprimitives.models.couplings`` writes it as ngspice coupling lines for the benches to include.

Each coil is read from the layout as the centre lines of its metal, ordered along the current from LA to LB. The inductance of a path is the sum of the partial self inductances of its segments and the partial mutual inductances of every pair of segments (Ruehli, Inductance Calculations in a Complex Integrated Circuit Environment). The mutual inductance of two coils is the sum over all pairs of their segments. Both sums are taken at DC, with the current spread evenly over each conductor.

Segments from the layout
------------------------

Each IND marker is one coil. Inside it, every TopMetal2 and TopMetal1 shape, clipped to the marker, must be a band of one width with an end cap at each end, as the kit's PCell draws its half turns, crossings, leads and bars. A shape whose rebuilt band differs from it by more than 0.2 percent of its area stops the read. Two bands on one layer are joined where they touch, and a TopMetal1 band and a TopMetal2 band where a TopVia2 lies in their overlap. The join is the crossing point of their centre lines, or the middle of their overlap where the lines run in one line, as at the via arrays.

The terminals are the PCell's LA, LB and LC labels on the IND text layer. The current path is the shortest path along the joined centre lines from LA to LB. Every band must lie on it, or on the tap lead of an inductor3, so that a cut turn, a stray shape or a missed join stops the read rather than shortening the coil. The path of an inductor3 is cut where its tap lead meets the outer turn, into LSA from LA to the tap and LSB from the tap to LB. The tap lead itself is in neither half, as in the model's two series elements.

Each segment keeps its width and sits at the middle of its metal's height above Activ, from the layer thicknesses of the SG13G2 Process Specification, section 2.16.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - metal
     - thickness (um)
     - middle above Activ (um)
     - sum
   * - TopMetal1
     - 2.0
     - 7.03
     - TILD0, TMET1, four pairs of TILDn and TMETn, TILDTM1, then half of TTM1
   * - TopMetal2
     - 3.0
     - 12.33
     - the bottom of TopMetal1, TTM1 and TILTM2, then half of TTM2

The TopVia2 stacks, about 5 um high and upright, carry current at right angles to every segment and are left out.

Partial inductances
-------------------

The self term of a segment is the partial self inductance of a straight rectangular bar of its centre length, width and thickness. It is the mutual inductance of two parallel filaments of that length, averaged over every pair of points of the cross section, by numerical integration.

Every other pair of segments is summed as filaments. Each segment is split across its width into four filaments at the Gauss-Legendre points, each carrying its weight of the current, and a filament ends on the mitre line where its segment meets the next, so that the filaments of a turn run round it without gaps. The mutual inductance of two straight filaments in any position is Neumann's integral in closed form (Grover, Inductance Calculations, the general case of two straight filaments), signed by the dot product of their directions. Parallel filaments take Grover's parallel form. Filaments within about 0.01 rad of parallel but not parallel are integrated numerically, with the inner integral in closed form, because the general form there subtracts terms of the size of the distance to its common normal, far along both lines. The filaments lie in the middle of their metal, so the thickness enters only the self terms.

Sign
----

A path is taken in the direction of its current, from LA to LB. A positive mutual inductance means that a current into LA of one coil drives LA of the other positive against its LB. This is the sense of a positive coupling factor on two elements written from LA to LB, which is how the model writes ``LS LA ...`` in inductor2, and ``LSA LA ...`` and ``LSB`` from the tap towards LB in inductor3. Two coils side by side in one plane and wound alike have a negative mutual inductance. A copy mirrored about its own upright axis has a positive one.

Coupling lines
--------------

``python -m rfprimitives.models.couplings FILE.gds --out FILE [--cell NAME] [--prefix XDUT] [--inductance model|segments]`` reads the coils of a placed layout and writes one line for each pair of series elements in different coils.

::

   K_XL1_LS_XL2_LS L.XDUT.XL1.LS L.XDUT.XL2.LS -0.0152

ngspice 45 names an element inside subcircuit instances by its type letter, a dot, the instance path and the element, joined by dots and in any case, such as ``L.XDUT.XL1.LS`` for LS inside XL1 inside XDUT. This was found by a deck of two 1 nH elements in two instances of one subcircuit, run with each form of name. ``L.XL1.LS`` and ``L.XDUT.XL1.LS`` coupled the elements, and V2 / (j w I1) was 0.1 nH for a factor of 0.1. ``XL1.LS`` and ``LXL1.LS``, and ``L.XL1.LS`` for an element inside XDUT, ended in the fatal error "coupling to non-existent inductor". ngspice then still printed a figure from an empty netlist and exited with status 1, so a bench must take any ngspice error as a failed run.

The coupling factor is k = M / sqrt(L1 L2). With ``--inductance model``, the default, L1 and L2 are the series elements as the model holds them, from ``rfprimitives.models.inductor_model`` with the w, s, d and nr_r of the PCell's parameter label in each marker's box. The PCell puts that label on the marker's left edge at a height of its own, which lies just outside the slanted edge for some sizes, as for coil_load_ct. The simulated mutual inductance is then the segment sum's, although the model's inductance is the current sheet's. ``--inductance segments`` divides by the segment sums instead. A factor of 1 or more in size stops the command. The two halves of one inductor3 are coupled inside the model and get no line.

A coil's instance name is the value of gds property 1 on the instances that place it, joined by dots from the top. An instance without the property is XL1, as the schematic writes a lone coil, and two coils of one name stop the command. The prefix is the instance path of the layout's cell in the bench. ``make couplings`` writes ``build/couplings/CELL.spice`` for every cell with the prefix XDUT, which every bench uses for its cell. A cell with fewer than two coils gets a file of comments alone.

Tests
-----

``tests/test_partial_inductance.py`` and ``tests/test_couplings.py`` hold these cases. The figures in the last column are the comparisons of these cases, printed by a run of the same calculations at commit 1c1a8a6.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - case
     - compared with
     - result
   * - two filaments at random, at a corner, in one plane, one level apart, crossing, at right angles
     - the Neumann integral by numerical quadrature
     - within 1e-7
   * - two filaments tilted from parallel by 1e-10 to 0.1 rad, either side of each bound of the numerical band, apart and in line
     - the same quadrature
     - within 1e-8
   * - two equal parallel filaments, 100 by 12.1 um, 50 by 50 um and 300 by 5.3 um
     - Grover's closed form
     - within 1e-9, and within 1e-4 tilted by 1e-5 rad
   * - two filaments in one line, 30 and 70 um
     - (l + m) ln(l + m) - l ln l - m ln m
     - within 1e-9
   * - two coaxial circles, 720-sided, radii 100 and 150 um 20 um apart, 80 and 92.1 um in one plane, 120 and 120 um 5.3 um apart
     - Maxwell's closed form with complete elliptic integrals
     - 152.858, 221.391 and 482.696 pH, within 1e-5 of it, where 2 percent is required
   * - a bar of 1000 by 10 by 3 um
     - Greenhouse's expression
     - within 0.07 percent
   * - a 128-sided ring of radius 500 um, 10 by 3 um
     - mu0 R (ln(8R / g) - 2) with g = 0.2235 (w + t)
     - 3.294 nH against 3.285 nH, 0.3 percent
   * - the kit's coils, as drawn
     - the current sheet of Mohan et al., octagonal coefficients, with the diameters drawn
     - within 8 percent, see Inductance of one coil
   * - a drawn inductor3
     - its halves, LSA + LSB + 2M against the whole path
     - equal within 1e-9, halves of equal length
   * - two coils joined as one path, aiding and opposing
     - L1 + L2 + 2M and L1 + L2 - 2M
     - equal
   * - a coil beside a copy, a mirrored copy, and the whole arrangement mirrored, read from a gds
     - each other
     - M flips sign and keeps its size within 2 percent, the whole mirrored keeps M
   * - two coils with the written coupling file, in ngspice
     - V2 / (j w I1) with the secondary open, and V / (j w I) of the two in series
     - M and L1 + L2 + 2M within 1e-4, sign included, wound alike and mirrored
   * - an inductor2 beside an inductor3, the model's subcircuits with shunt=0 and the coupling file, in ngspice
     - the segment sums from LS to LSA and to LSB
     - within 1e-4, sign included, wound alike and mirrored
   * - coil_input, coil_load and coil_load_ct built from their records
     - the bare PCell of the same size, and the model's diameters and inductance
     - the same segment sum within 1e-6, the same diameters within 2 nm, the model within 8 percent

``tests/test_coil_pair.py`` holds the test cell's cases.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - case
     - compared with
     - result
   * - coil_pair_test built, wound alike and mirrored
     - the two coils placed by ``side_by_side`` of the same records
     - the same segment sum within 1e-6, -23.07 and +23.07 pH
   * - the bench deck in an own ngspice run, on the schematic and on the own extracted netlist
     - the segment sum of the placed pair
     - within 2 percent, sign included, wound alike and mirrored, and 0 for XBARE
   * - the same deck without the coupling line, with the factor 1.5 and 2.5 percent high, 2.5 percent low and of the other sign
     - the same
     - about 0, and inside, outside, outside and outside the 2 percent
   * - the own extraction of the cell and of a mirrored pair in the other order
     - the record's coils
     - each coil between its numbered nets, with its shunt network

Its failing inputs are a distance just under the least in both orders of the coils, just over 1000 um, negative, off the grid or no number, a coil record that is missing, unreadable, refused or of another kind, a path in place of a name, a mirror flag that is no flag, each missing field, and for the extraction an LA label of no coil, two markers with one coil's label, labels swapped between the coils, a label off its stub and a missing coil. Each distance limit also has its case just inside.

The failing inputs are tested too: a missing or garbled file, a missing cell, a missing LB label, a slot cut across a turn, a shape that is no band, stray metal inside the marker, two unnamed coils, a bar without size, a band just inside and just past its 0.2 percent, a coupling factor of 0.999 and of 1.001, a coil without its parameter label when the model is asked for, and garbled command arguments.

Inductance of one coil
----------------------

The segment sum of a drawn coil lies below the current-sheet value, by 4.8 to 6.3 percent for the coils below. Without the TopMetal1 leads from the terminals into the turns, which the current sheet does not hold, it lies 7 to 9 percent below. The sum itself is not the cause. It agrees with Maxwell's and Grover's closed forms and with the circular loop above, it moves by 0.03 percent from four to eight filaments across the width, and the two-turn coil of 150 um taken as two concentric circular rings of its turns' areas, each ring's self inductance from the loop formula above and Maxwell's mutual inductance between them, gives 1.231 nH against 1.232 nH from its segments without the leads. The current-sheet expression is a fit whose error Mohan et al. give as typically 2 to 3 percent over their design space. These coils are hollow, with fill ratios (d_out - d_in) / (d_out + d_in) of 0.095 to 0.23, at the edge of it.

The tolerance between the two is therefore 8 percent, for coils with the TopMetal1 leads of the PCell. It holds the 6.3 percent of the narrowest coil with room for the sum's own error of under 0.5 percent, and it still fails a factor in the wrong place of either calculation. The figures come from ``python -m rfprimitives.models.partial_inductance`` at commit 1c1a8a6.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - coil (w, s, d in um, turns)
     - drawn diameters (um)
     - segment sum (nH)
     - current sheet (nH)
     - ratio
   * - inductor2, 10, 2.1, 146.66, 2
     - 146.66, 190.88
     - 1.2284
     - 1.3000
     - 0.945
   * - inductor2, 10, 2.1, 209.48, 2
     - 209.48, 253.70
     - 1.8698
     - 1.9800
     - 0.944
   * - inductor2, 10, 2.1, 150, 2
     - 150.00, 194.22
     - 1.2611
     - 1.3347
     - 0.945
   * - inductor2, 8, 2.1, 150, 2
     - 150.00, 186.22
     - 1.2963
     - 1.3829
     - 0.937
   * - inductor2, 10, 2.1, 150, 3
     - 150.116, 218.556
     - 2.6563
     - 2.8097
     - 0.945
   * - inductor3, 7.5, 2.1, 122.7, 4
     - 122.70, 195.36
     - 3.7690
     - 3.9600
     - 0.952

A 5.5 percent higher inductance tunes a resonance about 2.7 percent lower, some 140 MHz at 5.25 GHz, against a band of 200 MHz. Which of the two values the model and the optimiser use is a design choice outside this page. Current crowding at 5.25 GHz lowers the inductance further, by an amount neither calculation holds.

The inductor3 of four turns, coil_load_ct's size, splits into halves of 1.0857 and 1.0850 nH with a mutual inductance of 0.799 nH between them, a coupling of 0.736. The model's split of the current sheet gives halves of 1.119 nH, 0.861 nH between them and a coupling of 0.769.

Coupling of the driver's coils
------------------------------

The driver's input coil is two inductor2 halves near 1.3 nH and its load coil two halves near 1.98 nH, each of two turns of 10 um at 2.1 um spacing, with inner diameters of 146.66 and 209.48 um. Their IND markers are 250.9 and 313.7 um across, so the markers touch at a centre distance of 282.3 um. The table gives one input half beside one load half, centre beside centre with both sets of leads on the same side, from ``python -m rfprimitives.models.partial_inductance inductor2,10,2.1,146.66,2 inductor2,10,2.1,209.48,2 --distance 300 400`` at commit 1c1a8a6. The coupling factor divides by the segment sums, 1.2284 and 1.8698 nH. Divided by the model's 1.300 and 1.980 nH, as the coupling file does, it is about 5.5 percent smaller.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - centre distance (um)
     - gap between markers (um)
     - wound alike, M (pH) and k
     - mirrored, M (pH) and k
   * - 300
     - 17.7
     - -23.07, -0.0152
     - +23.07, +0.0152
   * - 400
     - 117.7
     - -8.26, -0.0055
     - +8.26, +0.0055

At 300 um the coupling is three quarters of the 0.02 of case S2, so the driver's floor plan sets whether it matters. The two 1.3 nH input halves beside each other give -21.22 pH with their markers touching at 250.9 um, -18.52 pH at 260 um and -11.04 pH at 300 um wound alike, which agrees with the -21 pH of review case N2 at the closest spacing. These are from ``python -m rfprimitives.models.partial_inductance inductor2,10,2.1,146.66,2 inductor2,10,2.1,146.66,2 --distance 250.9 260 300`` at commit 1c1a8a6.

Test cell of two coils
----------------------

A record of kind ``coil_pair`` places two ``spiral_inductor`` records of the project side by side, so that a bench can show the coupling lines at work in sign-off. ``coil_pair_test`` places ``coil_input`` on the left and ``coil_load`` 300 um to its right, wound alike, the pair of the table above.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - field
     - meaning
   * - ``first``, ``second``
     - the names of two ``spiral_inductor`` records among the project's records, the first on the left
   * - ``distance``
     - between the centres of the two IND markers, at one height, in um
   * - ``mirrored``
     - the second coil mirrored about its own upright axis

Each coil is the spiral cell of its record, the PCell in its own Metal1 shield ring cut once and tied to VSS by its own ptap. The two ties meet in the substrate. The spiral cells are flattened into the pair's cell, so that each PCell instance sits directly in it and carries its schematic name, XL1 or XL2, as gds property 1. The reader refuses a distance under the two markers' half widths, both rings of 4 um and the 0.22 um of M1.e between them, which is 290.53 um for ``coil_input`` and ``coil_load``, and a distance over 1000 um, where these two coils couple by 0.0003. It refuses a name that is no record of the project, or a record of another kind such as another pair.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - port
     - net
   * - LA1, LB1
     - the first coil's terminals, LC1 as well for an inductor3
   * - LA2, LB2
     - the second coil's terminals, LC2 as well for an inductor3
   * - VSS
     - both shield rings and the coils' substrate

The schematic writes ``XL1 LA1 LB1 VSS inductor2 ...`` and ``XL2 LA2 LB2 VSS inductor2 ...`` with the sizes of each record. The coupling is not in the schematic but in the benches' coupling lines. The own extraction takes both coils back, each between the nets of its stubs with its shunt network at the top level. With two coils in a cell it matches each IND marker to its coil by the net label on the marker's LA stub and then checks the marker as for a lone coil, so a label that no coil of the record has at LA, or two markers with one coil's label, stop it. ``make couplings`` writes ``build/couplings/coil_pair_test.spice`` from the placed layout, with one line ``K_XL1_LS_XL2_LS L.XDUT.XL1.LS L.XDUT.XL2.LS -0.0143768`` for M = -23.066 pH, L1 = 1.300 nH and L2 = 1.980 nH.

Bench
~~~~~

The bench ``coil_pair`` (``benches/coil_pair.sp``) drives LA1 of the instance XDUT with 1 A at 100 MHz, holds LB1 and LB2 at ground and prints ``mutual_ph``, Im(V(LA2) / I1) / w. It includes the coupling file by its path under ``$ROOT``. A second instance of the cell, XBARE, which no line couples, gives ``uncoupled_ph`` in the same run. The segment sums are DC values. The coils' oxide and substrate branches move the figure away from the segment sum by 4.5e-5 of it at 100 MHz, 3.4e-3 at 1 GHz and 6.4 percent at 5.25 GHz, and not at all at 10 MHz. These come from ngspice runs of the deck that ``signoff sim signoff/primitives.toml coil_pair --corner tt --schematic`` wrote at commit 00d92b8, with the frequency of its ``ac`` line changed, in a scratch folder. The model of commit 4cd6a20, before it held the fringe of the coils' oxide, gave 3e-5, 2.4e-3 and 4.7 percent. The row ``coil_pair_mutual`` of the sign-off configuration holds ``mutual_ph`` to -23.53 to -22.61 pH, within 2 percent of the segment sum, at every corner on the own extracted netlist.

Signoff reads the included file and writes its lines into each run's deck in place of the ``.include``, the coupling line unchanged and the comments left out. It neither drops nor rewrites the line. A missing coupling file stops the run with ``SIGNOFF ERROR: .include in benches/coil_pair.sp: there is no file .../build/couplings/coil_pair_test.spice``. A line on a name that the netlist lacks voids the run with ``ngspice: Fatal error: k_xl1_ls_xl2_ls: coupling to non-existent inductor l.xwrong.xl1.ls.``, and the row is not measured. Both were seen with the configuration of the cell kept outside the repository, the second with ``L.XDUT.`` changed to ``L.XWRONG.`` in the written file for one run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - run
     - ``mutual_ph`` (pH)
     - ``uncoupled_ph`` (pH)
     - segment sum (pH)
   * - ``signoff sim signoff/primitives.toml coil_pair --corner tt --schematic``
     - -23.0666
     - 0
     - -23.0656
   * - ``signoff sim signoff/primitives.toml coil_pair --corner tt``, own extracted netlist
     - -23.0667
     - 0
     - -23.0656
   * - ``signoff run signoff/primitives.toml --only spec``, tt, ss_hot_low and ff_cold_high, own extracted netlist
     - -23.0666 to -23.0668, row passed
     - 0
     - -23.0656
   * - the same cell with ``mirrored: true``, ``signoff run`` of the cell's own configuration in a copy of the project outside the repository, three corners
     - +23.0658, a row of 22.61 to 23.53 pH passed
     - not read
     - +23.0651

The segment sum is ``mutual_h`` of the two coils that ``drawn_coil`` and ``side_by_side`` place, apart from the cell's generator. The first three runs were made at commit 00d92b8 on 2026-12-23 after ``make -j8 all extracted couplings``, the mirrored copy at commit eec7674. The figures differ from the segment sums by about 5e-5 wound alike and 3e-5 mirrored, from the shunt branches at 100 MHz and the six digits of the coupling factor, and the mirrored copy's model held no fringe yet. A whole ``signoff run`` at commit 4cd6a20, before the fringe, passed the whole configuration, coil_pair_test with drc, lvs through the kit's KLayout deck, which finds both inductor2, pex with 196.3 fF and 4 resistors of wiring in the own netlist, and lef. At 00d92b8 ``make cell RECORD=records/coil_pair_test.yaml`` passes the same four, pex with 297.5 fF and 4 resistors of wiring, the oxide of both coils now with its fringe.

Limits
------

- The sums are at DC, with even current in every conductor. Skin effect and current crowding at 5.25 GHz are not held.
- The Metal1 shield ring, cut once, carries no loop current and is not read. Nor is any other metal, or the substrate.
- The TopVia2 stacks and the tap lead of an inductor3 are left out of the series elements.
- The read takes the kit's drawing, bands with end caps. A layout that merges a coil's shapes into other metal inside the marker, or draws them otherwise, stops the read rather than being guessed at.
- Instance names come from gds property 1, which the layout generator of a multi-coil cell must set on each coil's instance to the name that its schematic uses.
- The coupling lines have been run in ngspice by the tests above, and through ``signoff run`` in the bench of the test cell of two coils. No bench of the driver includes them yet, since the driver is not built.
