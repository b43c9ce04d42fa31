Mirror bias leg
===============

Design
------

The 1:5 and 1:20 cascode mirrors share one bias scheme. The reference current enters the IBIAS port and flows through a straight rppd resistor into the node TOP, then down the reference stack of M_refcas over M_ref to VSS. TOP drives the gates of M_ref and M1, so the reference is diode-connected across the whole stack. IBIAS sits one resistor drop above TOP and drives the gates of M_refcas and M2 as the cascode voltage VCAS. The resistor therefore sets VCAS from the reference current alone, with no second bias current.

The output stack is M1 under M2, each drawn in two equal halves on either side of the reference column. All bodies are on VSS. VDD biases only the NWell ring of the isolated well and reaches no device.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - port
     - use
   * - IBIAS
     - reference current in, cascode gate voltage VCAS
   * - OUT
     - drain of the M2 halves, output current in
   * - VDD
     - NWell ring of the isolated well
   * - VSS
     - sources of M_ref and M1, bodies, dummies, rppd body

The schematic netlist is written from the sizing record alone, by ``make netlist`` or ``python -m rfprimitives.netlist RECORD OUT``. The resistor is one kit rppd instance with ``b=0``, so its body has no bend and ``ps`` has no effect.

Saturation window
-----------------

M_ref stays saturated while X_REF is at least its saturation voltage above VSS, which sets the lower edge of VCAS. M_refcas stays saturated while TOP is at least its saturation voltage above X_REF, which sets the upper edge. The window is the range of VCAS between the two edges. Saturation voltages are the kit model's operating-point value ``vdss`` of each device.

The window was found by a sweep of the rppd length in 10 nm steps at the three corners, from 0.80 to 4.00 um for the 1:5 mirror and from 1.50 to 3.80 um for the 1:20 mirror, with the bias deck of the bias table run at each length. The sweep ran on the schematic netlists of the records at commit 6e7bd5c. The table gives the lengths and the VCAS values at the last step inside the window at each end.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22

   * - mirror
     - corner
     - rppd length (um)
     - VCAS (V)
   * - 1:5
     - tt
     - 0.97 to 3.27
     - 0.813 to 1.085
   * - 1:5
     - ss_hot_low
     - 0.90 to 3.10
     - 0.847 to 1.136
   * - 1:5
     - ff_cold_high
     - 1.02 to 3.54
     - 0.781 to 1.048
   * - 1:20
     - tt
     - 1.65 to 3.46
     - 0.858 to 1.072
   * - 1:20
     - ss_hot_low
     - 1.57 to 3.30
     - 0.897 to 1.124
   * - 1:20
     - ff_cold_high
     - 1.72 to 3.70
     - 0.822 to 1.032

Both devices are saturated at all three corners for lengths from 1.02 to 3.10 um in the 1:5 mirror and from 1.72 to 3.30 um in the 1:20 mirror.

Chosen resistor
---------------

Each mirror takes the length at which the least of the saturation margins of M_ref and M_refcas over the three corners is largest. This puts VCAS at equal distance from both edges at the corner that limits each edge. For the 1:5 mirror's one-finger unit that is 2.20 um, with 111 mV, where its earlier two-finger unit had 2.27 um. The lengths are in the ``bias_resistor`` entries of the two records.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 20 20 20

   * - mirror
     - width (um)
     - length (um)
     - resistance at tt (ohm)
     - at ss_hot_low (ohm)
     - at ff_cold_high (ohm)
   * - 1:5
     - 0.5
     - 2.20
     - 1261
     - 1375
     - 1145
   * - 1:20
     - 0.5
     - 2.62
     - 1470
     - 1612
     - 1335

Resistances are (VCAS - TOP) / 0.25 mA from the bias table run.

Results
-------

The bench sinks 0.25 mA from VDD into IBIAS and holds OUT at VDD. Iout is the current into OUT. The signed deviation is Iout / (ratio x 0.25 mA) - 1, and the ratio error is its magnitude.

.. list-table::
   :header-rows: 1
   :widths: 8 16 9 9 9 9 11 11 11

   * - mirror
     - corner
     - VCAS (V)
     - TOP (V)
     - X_REF (V)
     - X_OUT (V)
     - Iout (mA)
     - ratio error (%)
     - deviation (%)
   * - 1:5
     - tt
     - 0.957
     - 0.642
     - 0.342
     - 0.372
     - 1.2757
     - 2.06
     - +2.06
   * - 1:5
     - ss_hot_low
     - 1.016
     - 0.672
     - 0.371
     - 0.399
     - 1.2724
     - 1.79
     - +1.79
   * - 1:5
     - ff_cold_high
     - 0.904
     - 0.618
     - 0.315
     - 0.344
     - 1.2743
     - 1.95
     - +1.95
   * - 1:20
     - tt
     - 0.972
     - 0.604
     - 0.293
     - 0.322
     - 5.1213
     - 2.43
     - +2.43
   * - 1:20
     - ss_hot_low
     - 1.034
     - 0.631
     - 0.320
     - 0.348
     - 5.1095
     - 2.19
     - +2.19
   * - 1:20
     - ff_cold_high
     - 0.916
     - 0.582
     - 0.267
     - 0.295
     - 5.1151
     - 2.30
     - +2.30

Saturation margins, VDS - vdss in mV, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 12 20 17 17 17 17

   * - mirror
     - corner
     - M_ref
     - M_refcas
     - M1
     - M2
   * - 1:5
     - tt
     - 128
     - 120
     - 159
     - 662
   * - 1:5
     - ss_hot_low
     - 150
     - 112
     - 178
     - 565
   * - 1:5
     - ff_cold_high
     - 111
     - 135
     - 140
     - 763
   * - 1:20
     - tt
     - 100
     - 94
     - 129
     - 677
   * - 1:20
     - ss_hot_low
     - 120
     - 85
     - 147
     - 581
   * - 1:20
     - ff_cold_high
     - 85
     - 109
     - 112
     - 776

``signoff sim signoff/primitives.toml mirror5 mirror20 --schematic --samples 0`` on the same records printed the same ratio errors for both mirrors at all three corners.

Bias table run
--------------

The netlists came from ``python -m rfprimitives.netlist records/mirror_1to5.yaml mirror_1to5.spice`` and the same for ``mirror_1to20``, with the records at commit 6e7bd5c. Each corner ran ``ngspice -b`` on the deck below with ``PDK=ihp-sg13g2`` and the kit's ``.spiceinit`` beside it. The ss_hot_low run uses the sections ``mos_ss`` and ``res_wcs`` at 1.14 V and 85 C, and the ff_cold_high run uses ``mos_ff`` and ``res_bcs`` at 1.26 V and -40 C.

.. code-block:: none

   bias leg of mirror_1to20
   .lib cornerMOSlv.lib mos_tt
   .lib cornerRES.lib res_typ
   .include mirror_1to20.spice
   .temp 27
   VDD VDD 0 1.20
   VSS VSS 0 0
   IREF VDD IBIAS 0.25m
   VSENSE VDD OUT 0
   XDUT IBIAS OUT VDD VSS mirror_1to20
   .control
   set num_threads=1
   op
   print v(ibias) v(xdut.top) v(xdut.x_ref) v(xdut.x_out) i(vsense)
   print @n.xdut.xmref.nsg13_lv_nmos[vds] @n.xdut.xmref.nsg13_lv_nmos[vdss]
   print @n.xdut.xmrefcas.nsg13_lv_nmos[vds] @n.xdut.xmrefcas.nsg13_lv_nmos[vdss]
   print @n.xdut.xm1l.nsg13_lv_nmos[vds] @n.xdut.xm1l.nsg13_lv_nmos[vdss]
   print @n.xdut.xm2l.nsg13_lv_nmos[vds] @n.xdut.xm2l.nsg13_lv_nmos[vdss]
   .endc
   .end

Limits
------

The ratio error is set by the unit devices and not by the resistor. X_OUT sits 28 to 31 mV above X_REF because M2 has 0.7 to 1.0 V across it and M_refcas about 0.3 V, and at the 0.13 um gate length M1 turns that difference into more current. A sweep of OUT from 0.4 to 1.2 V on the tt deck of the 1:20 mirror gave an error of -0.02 percent at 0.6 V, where X_OUT equals X_REF, and rose with X_OUT - X_REF to 2.43 percent at 1.2 V.

The 1:5 unit was changed from two common-source fingers to one finger of 4 um, with two cascode fingers as before, after a schematic run at three corners that swept the unit's common-source fingers, its cascode fingers and the rppd length. At 2.20 um the one-finger unit gives a worst-corner ratio error of 2.06 percent, at tt, and a least margin of M_ref and M_refcas of 111 mV. The two-finger unit gave 2.96 percent, at tt, and 97 mV, and the bias decks rerun with two fingers give the same figures.

The mismatch row ``mirror_1to20_mismatch`` was run by ``signoff sim signoff/primitives.toml mirror20 --schematic`` with 40 samples at tt, on the schematic netlist of the earlier records. The signed deviation had a standard deviation of 4.07 percent, and the row's figure was 14.66 percent against its limit of 5 percent. The figure of the sign-off run is in Primitives, section Cascode current mirror, Results.

These results are for the schematic netlists. The ratio errors of the extracted layouts are in Primitives, section Cascode current mirror, Results.

The kit's rppd model prints ``WARNING: V(i1,c) voltage is greater than specified by vmax``, or the same for ``V(i2,c)``, during the Newton iterations of all six decks of the bias table run. Each deck, rerun from a node set at its own solution, printed no warning and the same output current, so the warning comes from intermediate iterations and not from the operating point.

Reference stack
---------------

Design
~~~~~~

The reference stack is the driver's 1:20 mirror without its output stack, which the M1 pair and the two M2 devices form as cells of their own. The bias scheme is that of the mirrors. IBIAS is VCAS, the rppd runs from IBIAS to TOP, and TOP is the gate of M_ref and of the M1 pair. The record's unit is the pair's, four fingers of 4 um at 0.13 um, with two cascode fingers of M2's. In the driver the M1 gates reach TOP and the M2 gates reach VCAS through resistors that carry no DC current, and the M2 drains reach VDD through the load coil, so the bias deck below places pair_m1 and two m2_device cells on the stack in that way. M1's drain then sits about 30 mV above X_REF, as in the mirrors.

Saturation window
~~~~~~~~~~~~~~~~~

The window was found as for the mirrors, by a sweep of the rppd length in 10 nm steps from 0.50 to 5.00 um at the three corners, with the deck of the stack's bias run at each length, one ngspice run a length and corner, each with one thread and in its own folder. The sweep ran on the schematic netlists of the records at commit 36144a7, with the rppd length of the stack's netlist set at each step. The table gives the lengths and the VCAS values at the last step inside the window at each end. Neither end lies at an end of the sweep.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26

   * - corner
     - rppd length (um)
     - VCAS (V)
   * - tt
     - 1.75 to 3.44
     - 0.845 to 1.045
   * - ss_hot_low
     - 1.67 to 3.29
     - 0.884 to 1.096
   * - ff_cold_high
     - 1.80 to 3.68
     - 0.807 to 1.006

Both devices are saturated at all three corners for lengths from 1.80 to 3.29 um.

Chosen resistor
~~~~~~~~~~~~~~~

The stack takes the length at which the least of the saturation margins of M_ref and M_refcas over the three corners is largest, 2.65 um, with 79.1 mV at M_refcas at ss_hot_low and 79.2 mV at M_ref at ff_cold_high. At 2.64 and 2.66 um the least margin is 78.2 and 77.9 mV. The rppd is 0.5 um wide, as in the mirrors.

.. list-table::
   :header-rows: 1
   :widths: 14 14 24 24 24

   * - width (um)
     - length (um)
     - resistance at tt (ohm)
     - at ss_hot_low (ohm)
     - at ff_cold_high (ohm)
   * - 0.5
     - 2.65
     - 1486
     - 1629
     - 1348

Resistances are (VCAS - TOP) / 0.25 mA from the stack's bias run.

Results
~~~~~~~

The deck sinks 0.25 mA from VDD into IBIAS. Iout is the current into one M2 drain, and X_M1 is that side's M1 drain. The signed deviation is Iout / (20 x 0.25 mA) - 1. Both sides carry the same current.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 12 12

   * - corner
     - VCAS (V)
     - TOP (V)
     - X_REF (V)
     - X_M1 (V)
     - Iout (mA)
     - deviation (%)
   * - tt
     - 0.951
     - 0.579
     - 0.274
     - 0.303
     - 5.1402
     - +2.80
   * - ss_hot_low
     - 1.012
     - 0.604
     - 0.300
     - 0.328
     - 5.1284
     - +2.57
   * - ff_cold_high
     - 0.896
     - 0.559
     - 0.249
     - 0.277
     - 5.1311
     - +2.62

Saturation margins, VDS - vdss in mV, from the same run. M1 is the first cell of side A of pair_m1.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - M_ref
     - M_refcas
     - M1
     - M2
   * - tt
     - 93
     - 89
     - 122
     - 696
   * - ss_hot_low
     - 111
     - 79
     - 140
     - 601
   * - ff_cold_high
     - 79
     - 104
     - 107
     - 794

X_M1 sits 28.3 to 29.7 mV above X_REF. The deviation of +2.57 to +2.80 percent is larger than the 1:20 mirror's +2.19 to +2.43 percent, and at tt it lies 0.2 percent under the 3 percent of the mirrors' ratio row. The stack has no ratio row of its own, as its ratio is set by the output cells. The tt deck with side A's drain held at X_REF by a controlled source and side B's at 0.303 V gave 5.0000 mA on side A and 5.1403 mA on side B, so the deviation comes from the drain difference alone and not from the pair's split of M1 into two-finger cells.

The kit's rppd model prints the ``vmax`` warning of the mirrors' bias runs during the Newton iterations of all three decks. Each deck, rerun with a ``.nodeset`` of its eight named nodes at its own solution, printed no warning and the same VCAS and output current.

Stack bias run
~~~~~~~~~~~~~~

The netlists came from ``make netlist`` at commit 36144a7, ``build/netlist/reference_stack.spice``, ``pair_m1.spice`` and ``m2_device.spice``. Each corner ran ``ngspice -b`` on the deck below with ``PDK=ihp-sg13g2`` and the kit's ``.spiceinit`` beside it, with the sections, supply and temperature of the mirrors' bias table run.

.. code-block:: none

   bias leg of reference_stack at the driver's bias
   .lib cornerMOSlv.lib mos_tt
   .lib cornerRES.lib res_typ
   .include reference_stack.spice
   .include pair_m1.spice
   .include m2_device.spice
   .temp 27
   VDD VDD 0 1.20
   VSS VSS 0 0
   IREF VDD IBIAS 0.25m
   XSTACK IBIAS TOP VDD VSS reference_stack
   * the driver at DC: M1 gates on TOP, M2 gates on VCAS, M2 drains on VDD
   XPAIR TOP TOP XA XB VDD VSS pair_m1
   XM2A IBIAS DA XA VDD VSS m2_device
   XM2B IBIAS DB XB VDD VSS m2_device
   VSENSEA VDD DA 0
   VSENSEB VDD DB 0
   .control
   set num_threads=1
   op
   print v(ibias) v(top) v(xstack.x_ref) v(xa) v(xb) i(vsensea) i(vsenseb)
   print @n.xstack.xmref.nsg13_lv_nmos[vds] @n.xstack.xmref.nsg13_lv_nmos[vdss]
   print @n.xstack.xmrefcas.nsg13_lv_nmos[vds] @n.xstack.xmrefcas.nsg13_lv_nmos[vdss]
   print @n.xpair.xma1.nsg13_lv_nmos[vds] @n.xpair.xma1.nsg13_lv_nmos[vdss]
   print @n.xm2a.xm.nsg13_lv_nmos[vds] @n.xm2a.xm.nsg13_lv_nmos[vdss]
   .endc
   .end
