Own extraction of coil cells
============================

Design
------

Magic cannot extract an inductor, since the spiral is one piece of metal between its terminals, and signoff's own extraction of a cell that holds a coil stops with a request for the project's netlist. ``rfprimitives.extraction.coil_extraction`` writes that netlist, and the cell's ``extracted`` key in the sign-off configuration names it. The script works in four steps.

#. It reads the cell's GDS, drops the net labels of the cells below the top cell as signoff does, and flattens it.
#. It removes everything inside each IND marker on every layer. A shape that crosses the marker's edge keeps its part outside, so each coil leaves its stubs behind, with the port labels that the cell draws on them.
#. Magic extracts the copy with capacitance and without resistance.
#. Each coil goes back as a kit-named instance between the nets of its stubs, with ``shunt=0`` so that its oxide and substrate branches are off in the model's subcircuit. The same branches are written beside it as plain capacitors and resistors at the top level of the cell's subcircuit, since signoff holds the own netlist to at least half of Magic's capacitance and counts only top-level capacitors.

The coil's sizes come from the record, never from the layout. The PCell writes its name and sizes as a text beside its marker, and the script holds them to the record, so a coil drawn at other sizes stops the script. The PCell writes the width and spacing to 0.1 um and the diameter to 0.01 um, so the comparison allows 0.05 um.

Usage
-----

.. code-block:: none

   python -m rfprimitives.extraction.coil_extraction build/gds/CELL.gds --record records/CELL.yaml \
       --out build/extracted/CELL.spice [--run FOLDER] [--magic magic]

``make extracted`` writes ``build/extracted/CELL.spice`` for every record of kind ``spiral_inductor`` or ``coil_pair``, and ``make signoff`` builds them first. Magic runs in ``build/coil_extraction/CELL/``, which the script empties first and which keeps the copy without the coils, the Tcl script, Magic's log, its ``.ext`` file and its netlist. The script writes the netlist through a temporary file, so a failed run leaves any older netlist as it was.

Magic starts with the kit's start-up file under ``$PDK_ROOT/ihp-sg13g2/libs.tech/magic/``, as ``magic -dnull -noconsole``, and reads the copy after ``gds readonly true``. It extracts in one thread and has no time limit, since it only reads the copy, extracts it once and quits at the script's last line, with its standard input closed.

Terminals and nets
------------------

The kit's inductor2 and inductor3 PCells write each terminal's name, LA, LB and LC, on the IND text layer at the middle of the terminal, on the marker's lower edge where the stub leaves. The script looks for metal outside the marker within 0.5 um of that point, which lies inside the narrowest stub of 2 um and never reaches the next terminal. The stub's metal outside the marker, merged on its own layer, must carry exactly one net label, and that label must be the net that the record gives the terminal. For a ``spiral_inductor`` record each terminal's net is the port of the same name. A label of that net anywhere else in the cell is misplaced.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - PCell
     - instance
     - ports of the cell
   * - inductor2
     - ``XL1 LA LB VSS inductor2 w= s= d= nr_r= shunt=0``
     - LA, LB, VSS
   * - inductor3
     - ``XL1 LA LC LB VSS inductor3 w= s= d= nr_r= shunt=0``
     - LA, LB, LC, VSS

The instance takes the kit's order of terminals, which for inductor3 is LA, LC, LB and the substrate, as the schematic's instance does, and the kit's LVS deck reads the drawn inductor3 in that order. The subcircuit keeps the port order of the schematic. Magic names each net after its label, and the script renames Magic's node of each port's net to the port, so a port whose label Magic did not find, or two ports on one net, stop the script.

Substrate
---------

The coil's substrate node is the cell's VSS, as in the schematic. Where a tap ties the substrate to the VSS net, Magic's substrate is VSS and the shunt branches end on VSS. Where nothing ties it, the substrate stays a node of its own named ``substrate``, tied to VSS by a 1 mohm resistor as signoff ties an untied substrate in its own extraction. The capacitance from the shield ring and the stubs to the substrate then still counts against Magic's.

Netlist
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - element
     - source
   * - kit devices, capacitors
     - Magic's netlist of the copy, nets renamed to the ports, capacitors within one net left out
   * - ``Rsubstrate``
     - the untied substrate's tie to VSS, 1 mohm
   * - ``Rfloat``
     - 1e15 ohm to VSS from each net that only capacitors reach, so that ngspice finds a DC path
   * - ``XL1``
     - the coil, from the record, shunt branches off
   * - ``CL1_T_oxide``
     - oxide capacitance from terminal T to the node ``L1_T_substrate``
   * - ``RL1_T_substrate``, ``CL1_T_substrate``
     - substrate resistance and capacitance from ``L1_T_substrate`` to the substrate

The oxide and substrate network comes from ``shunt_network`` of ``rfprimitives.models.inductor_model``, which gives the values of the model's subcircuit with ``shunt=1`` (manual Inductor model). It is split over the terminals as a pi section, half at LA and half at LB, and for the centre-tapped coil as two pi sections, a quarter at LA and at LB and half at LC. A coil that the model refuses, such as one under the PCell's least inner diameter, stops the script.

Failures
--------

Each of these stops the script with a message that names the cell and the coil, and writes no netlist.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - case
     - message
   * - no IND marker in the cell
     - ``no IND marker``
   * - more or fewer markers than the record's coils
     - ``2 IND markers for 1 coils``
   * - another PCell, or other sizes, in the marker
     - ``no inductor3 PCell label``, ``the drawn PCell has width 5.1, the record 5``
   * - a terminal name of the PCell missing
     - ``the marker holds no LB terminal label of the PCell``
   * - no metal leaving the marker at a terminal
     - ``no stub leaves the IND marker at terminal LC``
   * - no label, or two, on a stub
     - ``terminal LB's stub carries no net label outside the marker``
   * - labels swapped between the stubs
     - ``terminal LA's stub is labelled LB, where the record wants LA``
   * - a second label of a terminal's net off its stub
     - ``label LA at (x, y) um lies off terminal LA's stub``
   * - a port that Magic did not find, or two ports on one net
     - ``port VSS is no net of Magic's extraction``, ``ports LA and LB are one net``
   * - Magic did not start, failed, or stopped before its script's end
     - ``Magic failed``, with the first error line and the log's path
   * - Magic wrote no netlist or ``.ext`` file, or extracted with another technology
     - ``Magic wrote no ...``, ``Magic extracted with technology ...``
   * - an ``.ext`` file that names no technology or no substrate
     - ``Magic's .ext file names no technology``, ``... no substrate``
   * - a line of Magic's netlist that is not a subcircuit, device, resistor or capacitor line
     - ``cannot read``, with the line
   * - fewer devices in Magic's netlist than in its ``.ext`` file
     - ``Magic's netlist holds 0 devices of the 1 that it found``
   * - a coil that the inductor model refuses
     - ``the inductor model refuses it``, with the model's reason

Tests
-----

``tests/test_coil_extraction.py`` draws a made-up coil cell. The coil is a TopMetal2 bar between two TopMetal2 stubs, or three for the centre-tapped form, that leave the IND marker at its lower edge. The PCell's part sits in a cell of its own with the terminal names on the marker's edge and the PCell's text of its sizes, and the top cell carries the stubs out to their labels and a Metal1 shield ring cut once and labelled VSS. The tests check that the coil goes back between the right nets for both PCells, for a copy placed mirrored whose stubs carry swapped labels, and for the kit's own inductor2 of two turns and inductor3 of four turns with their stubs drawn on. They check that the copy holds nothing inside the marker, and that the shunt branches stand at the top level with the model's values, ending on ``substrate`` with the ring's capacitance kept when the substrate is untied and on VSS under a ptap. Every case of the table above stops the script, the Magic cases through a stand-in executable that fails, stops early, writes no netlist, writes a netlist of another technology or one that lost a device, or an ``.ext`` file without its technology or substrate, and the same stand-in with a readable netlist passes.

A second calculation holds the split between the model and the cell's top level. An ngspice run at 5.25 GHz, with the kit's ``.spiceinit`` and the model library that ``rfprimitives.models.inductor_model`` writes, takes Y11 and Y21 of the own netlist of the made-up cell, and of the same netlist with the top-level branches left out and ``shunt=1`` on the coil. The two agree within one part in a million for both PCells. The same netlist without the branches and with ``shunt=0`` moves Y11 by more than a hundred times that, so the comparison sees a lost branch.

Results
-------

The figures below come from ``make cell RECORD=records/CELL.yaml`` for each of the three coil cells, on commit 00d92b8, on 2026-12-23. The target builds the cell's views, the model library and ``build/extracted/CELL.spice``, writes a configuration of the one cell under ``build/cell/CELL/`` that names the own netlist as its ``extracted`` and ``build/models/inductors.lib`` in ``spice.include``, and runs ``signoff run`` on it with ``--only drc,lvs,pex,lef``. Each cell's ptap tie joins the substrate to VSS, so Magic finds no capacitance from the shield ring, and the shunt branches end on VSS. Magic's figure is the sum of the capacitors of signoff's own Magic extraction of the whole layout.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 14 14 13 13

   * - cell
     - Magic, whole cell (fF)
     - own netlist (fF)
     - oxide, model (fF)
     - substrate, model (fF)
     - stubs, Magic (fF)
     - drc, lvs, pex, lef
   * - coil_input
     - 43.40
     - 128.3
     - 83.80
     - 41.31
     - 3.24
     - pass
   * - coil_load
     - 56.87
     - 169.1
     - 110.98
     - 54.91
     - 3.24
     - pass
   * - coil_load_ct
     - 59.22
     - 152.8
     - 106.84
     - 42.28
     - 3.66
     - pass

For pex, signoff reads each own netlist, finds only the coil, resistors and capacitors, matches it against the schematic, counts every top-level capacitor against Magic's extraction of the whole layout, and writes the netlist that its benches simulate. The own netlist's figure counts the substrate capacitors beside the oxide capacitors in series with them, so it lies well above Magic's. The oxide capacitance and the stubs alone come to 87.0, 114.2 and 110.5 fF, about twice Magic's figure, because the model holds the fringe of the coil metal and Magic credits the coil with its area term alone, the PCell's fill blocks hiding every edge from its perimeter term (Inductor model, Field solution and Magic). The same run on commit 5d8e1ee, before the model held the fringe, gave 84.63, 111.66 and 100.69 fF for the own netlists, and the oxide and the stubs then came within 1.5 percent of Magic's figure.

lvs does not read the own netlist. Signoff extracts a cell with a coil by the kit's KLayout deck, which finds inductor2 in both two-port cells and inductor3 in coil_load_ct with its terminals in the order LA, LC, LB and the substrate. The same run on commit 1b5737e, where the schematic and the own netlist still wrote inductor3 as LA, LB, LC, failed lvs for coil_load_ct with ``only in the layout: L$1 (la lc lb vss) inductor3 w=7.5 s=2.097 d=122.78 nr_r=4 m=1; only in the schematic: XL1 (la lb lc vss) inductor3 w=7.5 s=2.1 d=122.7 nr_r=4 m=1``, and passed pex with the figures that commit 5d8e1ee gave.

Three variants of the own netlists, run through pex on commit 5d8e1ee, show what signoff refuses.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - variant
     - signoff's message
   * - coil_input with the branches inside the model, ``shunt=1`` and none at top level
     - ``it holds 3.234 fF of wiring, under half of the 43.4 fF that Magic finds``
   * - coil_load with a 100 pH route inductor and a coupling line to the coil's ``LS``
     - ``LROUTE is no kit device, resistor or capacitor; K1 is no kit device, resistor or capacitor``
   * - coil_load_ct with LB and LC swapped on the coil
     - ``in the layout, port LB lacks 1 inductor3 pin 3 and also has 1 inductor3 pin 2; in the layout, port LC lacks 1 inductor3 pin 2 and also has 1 inductor3 pin 3``

The 45 tests that ``tests/test_coil_extraction.py`` held on that commit passed. The two cases of a garbled ``.ext`` file came later and pass on the commit that adds them.

A cell of kind ``coil_pair`` holds two coils, and the script takes both back, each matched to its IND marker by the net label on the marker's LA stub. Coupling describes that cell.
