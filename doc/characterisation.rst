Characterisation
================

Design
------

``benches/characterise_device.py`` measures a transistor cell of the library at its record's current. For each cell it writes two ngspice decks from the record and runs them as a signoff bench command, ``char_CELL`` for the admittance and ``char_model_CELL`` for the kit model's values. It serves every record of kind common_centroid_pair, whose side A it measures, and of kind output_device. ``benches/diffpair.sp`` measures the offset of the driver's M1 pair, ``pair_m1``. signoff supplies the models, the corner, the seed and the cell netlists, schematic or extracted, and each run prints its figures as ``name = number``. Every source and load of the decks is ideal.

.. list-table::
   :header-rows: 1
   :widths: 20 22 58

   * - bench
     - cell
     - figures
   * - ``diffpair``
     - pair_m1
     - ``offset_mv``, the input offset V(GA) - V(GB) in mV, and ``gm_ms``, dI(DA)/dV(GA) in mS
   * - ``char_CELL``
     - a pair, side A, or an output device
     - ``gate_v``, ``gm_ms``, ``gds_ms``, ``cgs_ff``, ``cgd_ff``, ``cdrain_ff``
   * - ``char_model_CELL``
     - the same cell
     - the kit model's operating-point values behind the same figures, with ``devices``, ``gate_v`` and ``drain_v``, schematic only

The script reads ``records/CELL.yaml`` for the kind, the drain current, the device and the source of a pair, and takes the port order from ``rfprimitives.netlist.ports`` and the devices of side A from ``rfprimitives.netlist.pair_cells``, as the netlist writer does. Each deck includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs in ``$SIGNOFF_DIR`` with one thread, and is kept there with ngspice's output as ``CELL_admittance.sp`` and ``.log`` or ``CELL_model.sp`` and ``.log``. A record of another kind is refused with its kind before any run. An error line in ngspice's output, a search that did not converge, or a missing or unparsed figure ends the run with exit status 1 and no figure.

The bias holds each drain at a fixed voltage at every corner, whatever the corner's supply. The NMOS cells take the driver's bias. The library's PMOS pair has no place in the driver, so its deck mirrors the NMOS pair's bias about VDD, with the source at the body's rail and each drain 1.2 V from it. Its voltages follow VDD, and the drain sits 60 mV below ground at ss_hot_low.

.. list-table::
   :header-rows: 1
   :widths: 24 20 18 20 18

   * - cell
     - drain current
     - drain
     - source
     - body
   * - NMOS pair, each side
     - the record's, 5 mA for pair_m1
     - 1.2 V
     - VSS, inside the cell or at S
     - VSS
   * - PMOS pair, each side
     - the record's, 0.2 mA for pair_pmos
     - 1.2 V below VDD
     - VDD, at S or inside the cell
     - VDD
   * - output device
     - the record's, 5 mA for m2_device
     - 1.2 V
     - 0.4 V
     - VSS, inside the cell

Gate search
~~~~~~~~~~~

``diffpair`` and the admittance deck hold each drain with a voltage source and drive each gate with another. A Newton search in the control block runs ``op``, reads the drain current, and moves the gate source with ``alter`` until the current is the record's within 1 nA. The slope of each step is taken from the last two steps. Where the current is flat or falls, as with the gate below threshold, the step is 0.1 V toward the target, and no step exceeds 0.1 V. A side of a pair within 1 nA stays where it is while the other searches. The two sides of a pair share no node but ideal sources, so each gate has its own search. A PMOS search runs on the source to gate voltage against the current out of the drain, so that its error rises with its variable as an NMOS search's does, and the steps and checks are the same. It starts at 0.6 V from the source, as the NMOS searches do, and its ``gate_v`` is the voltage of the gate node. ``alter`` changes a source's value without reparsing the netlist, so a mismatch sample keeps its devices throughout. The decks set ``reltol`` to 1e-6, since the offset is a few mV of a 0.5 V gate. A search that has not converged in 40 steps prints no figure, and the run then fails.

Input offset
~~~~~~~~~~~~

``offset_mv`` is the difference of the two searched gate voltages. ``gm_ms`` is the central difference of the side A drain current over 0.1 mV of its gate. The offset is then found a second way. With GB at its root, a ``dc`` sweep of GA over 1 mV about its root in 25 uV steps gives the zero of I(DA) - I(DB) by interpolation, printed as ``offset_sweep_mv``. ``residual_na`` is the current difference at the searched root. A sweep root more than 1 uV from the searched one withholds ``offset_mv`` and fails the run.

Admittance
~~~~~~~~~~

The admittance deck takes port 1 at the gate and port 2 at the drain, of side A in a pair. Each port is driven by its ideal source, so the source, the body and the other port are ac ground. Two ``.ac`` runs at one frequency, 100 MHz, each with a unit ac voltage on one port, give the admittance matrix from the currents of the two port sources. The small-signal currents of a PMOS have the signs of an NMOS's, so the same expressions serve both.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - figure
     - from
     - includes
   * - gm
     - Re(Y21)
     -
   * - gds
     - Re(Y22)
     -
   * - Cgd
     - -Im(Y12) / w
     - overlap, fringe and wiring from gate to drain
   * - Cgs
     - Im(Y11) / w - Cgd
     - gate to source and gate to body, both being ac ground, and gate wiring to every net but the drain
   * - drain total
     - Im(Y22) / w
     - everything on the drain, junction and wiring included

The figures come from voltages and currents only, so the deck runs on the extracted netlists as well, where devices are renumbered.

Model cross-check
~~~~~~~~~~~~~~~~~

The model deck biases the cell in another way. Each drain takes the record's current from an ideal current source, and a behavioural source moves the gate until the drain sits at its bias, with a gain of 6e4 and an output bounded to a span of 1.2 V. The bounds are 0 to 1.2 V at an NMOS pair's gates, 0.4 to 1.6 V at the output device's and VDD - 1.2 V to VDD at a PMOS pair's. An unbounded loop also settles with the gate a megavolt below ground. The deck prints the model's operating-point values summed over the devices of side A of a pair, ``@n.xdut.xma1.nsg13_lv_nmos[...]`` to ``xma40`` for pair_m1 or ``nsg13_lv_pmos`` for a PMOS, or over the one device ``xm`` of an output device. A probe of a device that is not there is an ngspice error, which fails the run. The deck also prints ``devices``, the number of devices with a positive gm, and ``benches/characterise.py`` fails unless that equals the number of ``XMA`` instances, or ``XM`` for an output device, in the cell's schematic netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - operating-point values
   * - gm
     - gm
   * - gds
     - gds
   * - Cgd
     - cgd + cgdol
   * - Cgs
     - cgs + cgsol + cgb
   * - drain total
     - cdd + cgdol + cjd

These probes name schematic devices, so the deck runs on the schematic only. ``benches/characterise.py`` compares the tt schematic figures of each ``char_CELL`` with those of ``char_model_CELL``, and fails if any of the five differs by more than 5 percent of the model's value. Both ways share model and bias. The drain total is the furthest apart, by 1.27 percent on pair_m1, 1.94 percent on m2_device and 0.04 percent on pair_pmos in the results run, about 2 fF on the NMOS cells that the listed values do not hold. pair_pmos's Cgs is 0.13 percent apart. 5 percent leaves room for that, and a factor of two, a lost 2 pi or a missing term is far past it.

Running
-------

Both targets take a list of cells and default to every record of the kinds they measure, found by the ``kind:`` line of each file in ``records/``. Each cell needs its benches in ``signoff/primitives.toml``, which holds them for every record of those kinds.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - target
     - list
     - default
   * - ``make characterise``
     - ``CHARACTERISED``
     - every common_centroid_pair, then every output_device, by name
   * - ``make values``
     - ``VALUED``
     - every cap_cmim_array, then every rppd_array, then every spiral_inductor, by name

``make characterise CHARACTERISED="pair_pmos"`` measures one cell, and ``make characterise CHARACTERISED="pair_m1 m2_device"`` the driver's two. ``make values VALUED="cap_dc_in res_bias coil_input"`` takes the values of three arrays. The tables list the cells in the order given. A cell of another kind fails the target with its kind, and a cell without benches fails it through signoff, which names the missing bench.

``make characterise`` builds the cells' schematics, their layouts for the extracted view and the coil models that signoff includes in every run. It runs ``signoff sim signoff/primitives.toml`` on the ``char_CELL`` bench of each cell with ``--samples 0``, once with ``--schematic`` and once on the extracted netlists, which is three corners for each cell and view. It copies each view's logs out of signoff's folder before the next run empties it, runs each ``char_model_CELL`` at tt on the schematic, and then ``benches/characterise.py build/characterise CELL ...``. The script writes ``build/characterise/table.rst`` and the cross-check. A failed simulation leaves its log uncopied. A missing log, a missing, repeated, garbled or non-positive figure, a missing record or a kind that is not characterised fails the target and leaves no table, and a cross-check past 5 percent fails it after the table is written. Each error names the cell's log or record. ``make characterise CHARACTERISE_VIEWS=schematic`` leaves out the extracted runs, and the table then says "not run" in that column.

``make values`` runs the ``value_CELL`` bench of each cell, ``benches/passive_value.py``, on the schematic at tt and on the extracted netlists at the three corners, and ``benches/passive_table.py build/values CELL ...`` writes ``build/values/table.rst``. The Primitives page, section Passive array values, describes the measurement and holds the results table. A missing log, record or target, a kind without a value bench, or a missing or garbled figure fails the target and leaves no table.

Either script run without cells takes every ``char_CELL`` or ``value_CELL`` folder of the runs folder, by name, and each cell's kind from its record.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - command
     - writes
   * - ``python3 benches/characterise.py RUNS [CELL ...] [--views schematic extracted] [--records records] [--netlists build/netlist]``
     - ``RUNS/table.rst`` from ``RUNS/VIEW/char_CELL/CORNER/command.log``, then the cross-check from ``RUNS/model/char_model_CELL/tt/command.log``
   * - ``python3 benches/passive_table.py RUNS [CELL ...] [--records records]``
     - ``RUNS/table.rst`` from ``RUNS/VIEW/value_CELL/CORNER/command.log``
   * - ``python3 benches/characterise_device.py [--model] CELL``
     - the figures of one cell at one corner, run by signoff

``diffpair`` and each ``char_CELL`` and ``char_model_CELL`` are benches in ``signoff/primitives.toml``. Only ``diffpair`` has a row, the stretch row ``pair_offset``. ``signoff run signoff/primitives.toml --only spec`` notes the others as "not run, as no row uses them" and runs nothing of them, so their entries change no verdict. ``char_model_CELL`` would fail on an extracted netlist, and no sign-off run reaches it.

Results
-------

The figures below come from ``make characterise`` on commit 2303738, on 2026-12-23, which ran all three cells of the records. The schematic of a pair writes each side as its two-finger cells, one instance each, as the layout draws it, 40 a side for pair_m1 and 4 for pair_pmos. The extracted netlists hold Magic's capacitances and no resistance. The cross-check of that run passed, with the agreement given in Model cross-check.

The figures of pair_m1 and m2_device are those of the three decks that the bench command replaced. ``make models characterise`` on commit 7521429, the last with those decks, whose target did not build the coil models, and ``make characterise CHARACTERISED="pair_m1 m2_device"`` on commit 2303738, both on 2026-12-23, wrote the same table to the byte and the same cross-check lines. The earlier results run, on commit c64c4e8 on 2026-12-22, gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 20 16 20 14 14

   * - device
     - corner
     - figure
     - schematic
     - extracted
   * - pair_m1 side A
     - tt
     - gate voltage (V)
     - 0.5299
     - 0.5299
   * - pair_m1 side A
     - tt
     - gm (mS)
     - 54.83
     - 54.83
   * - pair_m1 side A
     - tt
     - gds (mS)
     - 2.065
     - 2.065
   * - pair_m1 side A
     - tt
     - Cgs (fF)
     - 267.5
     - 254.2
   * - pair_m1 side A
     - tt
     - Cgd (fF)
     - 147.4
     - 152.2
   * - pair_m1 side A
     - tt
     - drain total (fF)
     - 201.9
     - 263.7
   * - pair_m1 side A
     - ss_hot_low
     - gate voltage (V)
     - 0.5545
     - 0.5545
   * - pair_m1 side A
     - ss_hot_low
     - gm (mS)
     - 51.97
     - 51.97
   * - pair_m1 side A
     - ss_hot_low
     - gds (mS)
     - 2.052
     - 2.052
   * - pair_m1 side A
     - ss_hot_low
     - Cgs (fF)
     - 255.7
     - 246.3
   * - pair_m1 side A
     - ss_hot_low
     - Cgd (fF)
     - 144.2
     - 150.0
   * - pair_m1 side A
     - ss_hot_low
     - drain total (fF)
     - 203.3
     - 266.1
   * - pair_m1 side A
     - ff_cold_high
     - gate voltage (V)
     - 0.5142
     - 0.5142
   * - pair_m1 side A
     - ff_cold_high
     - gm (mS)
     - 58.98
     - 58.98
   * - pair_m1 side A
     - ff_cold_high
     - gds (mS)
     - 1.924
     - 1.924
   * - pair_m1 side A
     - ff_cold_high
     - Cgs (fF)
     - 288.4
     - 268.2
   * - pair_m1 side A
     - ff_cold_high
     - Cgd (fF)
     - 151.0
     - 154.7
   * - pair_m1 side A
     - ff_cold_high
     - drain total (fF)
     - 201.1
     - 261.8
   * - pair_pmos side A
     - tt
     - gate voltage (V)
     - 0.6369
     - 0.6369
   * - pair_pmos side A
     - tt
     - gm (mS)
     - 1.91
     - 1.91
   * - pair_pmos side A
     - tt
     - gds (mS)
     - 0.092
     - 0.092
   * - pair_pmos side A
     - tt
     - Cgs (fF)
     - 13.7
     - 11.5
   * - pair_pmos side A
     - tt
     - Cgd (fF)
     - 5.9
     - 5.5
   * - pair_pmos side A
     - tt
     - drain total (fF)
     - 8.3
     - 11.3
   * - pair_pmos side A
     - ss_hot_low
     - gate voltage (V)
     - 0.5319
     - 0.5319
   * - pair_pmos side A
     - ss_hot_low
     - gm (mS)
     - 1.76
     - 1.76
   * - pair_pmos side A
     - ss_hot_low
     - gds (mS)
     - 0.084
     - 0.084
   * - pair_pmos side A
     - ss_hot_low
     - Cgs (fF)
     - 13.2
     - 11.2
   * - pair_pmos side A
     - ss_hot_low
     - Cgd (fF)
     - 5.8
     - 5.5
   * - pair_pmos side A
     - ss_hot_low
     - drain total (fF)
     - 8.4
     - 11.5
   * - pair_pmos side A
     - ff_cold_high
     - gate voltage (V)
     - 0.7355
     - 0.7355
   * - pair_pmos side A
     - ff_cold_high
     - gm (mS)
     - 2.14
     - 2.14
   * - pair_pmos side A
     - ff_cold_high
     - gds (mS)
     - 0.102
     - 0.102
   * - pair_pmos side A
     - ff_cold_high
     - Cgs (fF)
     - 14.3
     - 11.8
   * - pair_pmos side A
     - ff_cold_high
     - Cgd (fF)
     - 5.9
     - 5.6
   * - pair_pmos side A
     - ff_cold_high
     - drain total (fF)
     - 8.1
     - 11.2
   * - m2_device
     - tt
     - gate voltage (V)
     - 1.0582
     - 1.0582
   * - m2_device
     - tt
     - gm (mS)
     - 43.53
     - 43.53
   * - m2_device
     - tt
     - gds (mS)
     - 2.206
     - 2.206
   * - m2_device
     - tt
     - Cgs (fF)
     - 131.1
     - 134.9
   * - m2_device
     - tt
     - Cgd (fF)
     - 64.6
     - 80.7
   * - m2_device
     - tt
     - drain total (fF)
     - 92.3
     - 161.0
   * - m2_device
     - ss_hot_low
     - gate voltage (V)
     - 1.0878
     - 1.0878
   * - m2_device
     - ss_hot_low
     - gm (mS)
     - 40.50
     - 40.50
   * - m2_device
     - ss_hot_low
     - gds (mS)
     - 2.187
     - 2.187
   * - m2_device
     - ss_hot_low
     - Cgs (fF)
     - 125.6
     - 131.2
   * - m2_device
     - ss_hot_low
     - Cgd (fF)
     - 62.2
     - 79.1
   * - m2_device
     - ss_hot_low
     - drain total (fF)
     - 92.1
     - 161.5
   * - m2_device
     - ff_cold_high
     - gate voltage (V)
     - 1.0356
     - 1.0356
   * - m2_device
     - ff_cold_high
     - gm (mS)
     - 46.78
     - 46.78
   * - m2_device
     - ff_cold_high
     - gds (mS)
     - 2.046
     - 2.046
   * - m2_device
     - ff_cold_high
     - Cgs (fF)
     - 140.1
     - 141.0
   * - m2_device
     - ff_cold_high
     - Cgd (fF)
     - 67.5
     - 82.7
   * - m2_device
     - ff_cold_high
     - drain total (fF)
     - 93.1
     - 160.9

The gate voltage, gm and gds of the two views agree to every printed digit, because the extraction holds no resistance and the fingers of the layout carry the same current as those of the schematic device.

Extracted capacitances
~~~~~~~~~~~~~~~~~~~~~~

The extracted netlists hold each finger as its own device, 80 a side in pair_m1 and 40 in m2_device, with ``pre_layout=0``. The schematic holds side A of pair_m1 as 40 devices of two fingers and m2_device as one device of 40 fingers, with the kit's default ``pre_layout=1``. In the kit's sg13_lv_nmos parameter set, ``pre_layout=0`` shortens the overlap length by 9 nm, and the outer fringe term ``cfrw`` is divided by ``ng``. Read that way, a one-finger device carries the whole fringe of its finger, a two-finger device half of it on each, and a device of 40 fingers one fortieth. The model's own scaling of the term was not read in its source, but the overlap values fit that reading. A run of the extracted tt decks with the operating-point values of one finger printed, on the netlists of the results run, gave a gate to drain overlap value ``cgdol`` of 1.800 fF a finger for pair_m1 and 1.900 fF for m2_device, against 1.454 fF for a finger of one schematic device of 80 fingers and 1.608 fF for m2_device's. Writing side A as 40 two-finger devices raised its schematic Cgd at tt from 116.3 fF, as one device of 80 fingers on commit f013cbb, to 147.4 fF, which fits the same reading.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - at tt, fF
     - schematic
     - extracted, devices
     - extracted, wiring
   * - pair_m1 side A, Cgd
     - 147.4
     - 144.0
     - 8.2
   * - pair_m1 side A, drain total
     - 201.9
     - 195.9
     - 65.3
   * - m2_device, Cgd
     - 64.6
     - 76.2
     - 4.5
   * - m2_device, drain total
     - 92.3
     - 102.1
     - 56.8

The device columns are the sums of the listed operating-point values over the fingers, from the one-off run on commit f013cbb, whose extracted netlists equal those of the results run, and the wiring columns are the sums of the extracted capacitors on the drain, to every net, or from drain to gate. The sums fall 2.5 and 2.1 fF short of the measured drain totals, the same part that the cross-check finds on the schematic. Of the wiring on the drain, 53.0 fF of pair_m1's is to VSS and 50.5 fF of m2_device's is to S, the source comb beside the drain comb.

Offset
~~~~~~

The figures below come from ``signoff sim signoff/primitives.toml diffpair --corner tt --samples 40``, with and without ``--schematic``, on commit c64c4e8, on 2026-12-22. The row ``pair_offset`` takes the mean minus and plus 3 sigma, and holds both to 6 mV in magnitude. signoff printed the row's figure as 2.58 mV on the schematic and on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 22 20

   * - netlist
     - mean (mV)
     - sigma (mV)
     - 3 sigma (mV)
     - mean minus and plus 3 sigma (mV)
     - row
   * - schematic
     - -0.09
     - 0.891
     - 2.67
     - -2.77, 2.58
     - met
   * - extracted
     - -0.10
     - 0.895
     - 2.68
     - -2.79, 2.58
     - met

In both sets of 40 samples the current difference at the searched root was at most 0.041 nA, and no sample had its offset withheld for a sweep root more than 1 uV away. Without mismatch the offset is 0 at all three corners on the schematic, with the sweep root within 0.05 uV, from ``signoff sim signoff/primitives.toml diffpair --samples 0 --schematic`` on the same commit. ``gm_ms`` of ``diffpair`` at each corner equals that of ``char_pair_m1``.

The kit's mismatch of ``w`` and ``l``, 4 and 2 nm at one sigma, is drawn once for each device instance whatever its area, while that of the threshold and of the mobility shrinks with the device's area. With each side written as one device of 320 um, on commit f013cbb, the schematic took one draw of 2 nm on a 0.13 um gate, and its sigma was 2.53 mV, with the row missed at 6.66 mV, against 0.895 mV on the 80 extracted fingers of a side. The schematic now writes each side as the 40 cells that the layout draws, and the two views agree within 1 percent of sigma.

Limits
------

Cgs includes the gate to body capacitance, since the source and the body are both ac ground in every cell. The bench command serves pairs and output devices only, and refuses the isolated NMOS and the mirrors. The cross-check covers the schematic at tt only, and covers the extracted netlists only through the decks that both views share. The characterisation is not part of the sign-off run, and its benches have no rows.
