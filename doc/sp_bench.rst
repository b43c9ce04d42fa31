Driver sp bench
===============

Contract with the driver's schematic
------------------------------------

The bench ``benches/sp.sp`` instantiates ``XDUT INP INN OUTP OUTN IBIAS VDD VSS cascode_driver`` and runs the coils at both Q bounds of the inductor model within one deck. The driver's schematic, and every netlist that stands in for it in sign-off, holds to the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - item
     - what the schematic gives
   * - subcircuit
     - ``.subckt cascode_driver INP INN OUTP OUTN IBIAS VDD VSS``, ports in that order
   * - IBIAS
     - a pin that sinks the reference current. The bench drives ``{ibias}``, 0.25 mA by default, from the VDD source into IBIAS, and has no other bias source.
   * - RF pins
     - DC blocked on chip. Each port holds its pin at 0 V through 50 ohm, so a pin without its block draws current through the port.
   * - coils
     - instances of the model's ``inductor2`` and ``inductor3`` at any depth, from the library that signoff includes through ``spice.include``. The schematic gives neither ``upper_q`` nor ``frequency``.
   * - coupling lines
     - each coil placed at the top level of ``cascode_driver`` under its layout instance name, so that the lines of ``make couplings`` on ``L.XDUT.NAME.LS`` (``LSA`` and ``LSB`` for inductor3) reach it
   * - VSS
     - ground of the block. The bench holds it at 0 V beside the ports' ground.

The bench sets the Q bound with ``alterparam inductor2 upper_q=0`` (and ``=1``), the same for inductor3, and ``reset``. In ngspice 45 this sets the parameter of every instance of the subcircuit, over any value that an instance gives, so an ``upper_q`` on an instance is overridden, and the extracted netlist's coils with ``shunt=0`` are switched in the same way. ``frequency`` is not set by the bench, and a value that an instance gives would stand. A netlist whose coils are not the model's gives two equal runs, and the script then fails.

The deck includes ``$ROOT/build/couplings/cascode_driver.spice``, as the coil pair bench does. The file must exist when the bench runs, since signoff fails a bench whose include is missing. ``make couplings`` writes it from the layout, and writes a file of comments alone for a cell with fewer than two coils.

The entry in ``signoff/cascode_driver.toml`` is

::

   [[bench]]
   name = "sp"
   deck = "benches/sp.sp"
   post = "\"$PYTHON_EXE\" benches/sp_post.py"

The script needs numpy and scikit-rf, which the system's ``python3`` may lack. signoff sets ``PYTHON_EXE`` to its own interpreter when the caller has not set it.

Design
------

The deck is fed from ``{vdd}`` and runs four 50 ohm ports, ``portnum`` 1 to 4 at INP, INN, OUTP and OUTN. Each run of ngspice's ``.sp`` analysis is written with ``wrdata`` into the run's folder as the frequency and the real and imaginary parts of S_1_1 to S_4_4. Four sweeps are written.

.. list-table::
   :header-rows: 1
   :widths: 16 12 36 36

   * - file
     - Q bound
     - sweep
     - figures
   * - ``sp_lower_band.txt``
     - lower
     - ``sp lin 21 5.15e9 5.35e9``
     - gain_db
   * - ``sp_upper_band.txt``
     - upper
     - ``sp lin 21 5.15e9 5.35e9``
     - s11_db, k_min, k_cm_min
   * - ``sp_upper_wide.txt``
     - upper
     - ``sp dec 87 100e6 20e9``
     - k_min, k_cm_min
   * - ``sp_upper_end.txt``
     - upper
     - ``sp lin 1 20e9 20e9``
     - k_min, k_cm_min

The band is an analysis of its own, since ngspice's ``.sp`` takes a linear, decade or octave sweep and no list. A decade sweep takes a whole number of points a decade, and no whole number puts 200 points from 0.1 GHz onto 20 GHz. The wide sweep therefore takes 87 points a decade, 201 points from 0.1 GHz to 19.90 GHz, and a single point at 20 GHz closes the range. The bound worse for each figure follows Design review of the architecture, case N5. The lower Q is taken for the gain and the upper Q for the reflection and K. Signoff runs the deck at every corner, so the cold upper Q is the upper-Q run at ff_cold_high.

``benches/sp_post.py`` reads the four files from ``$SIGNOFF_DIR`` and turns each sweep into mixed-mode parameters with scikit-rf's ``se2gmm`` for two pairs, (INP, INN) and (OUTP, OUTN), the first of each pair its positive side, at 100 ohm differential and 25 ohm common mode. The differential two-port is Sdd and the common-mode two-port Scc, each with the other mode terminated in its reference.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - figure
     - sweeps
     - taken as
   * - gain_db
     - lower band
     - least 20 log10 abs(Sdd21)
   * - s11_db
     - upper band
     - greatest 20 log10 abs(Sdd11)
   * - k_min
     - upper wide, end and band
     - least K of Sdd
   * - k_cm_min
     - upper wide, end and band
     - least K of Scc

K is Rollett's, (1 - abs(S11)^2 - abs(S22)^2 + abs(S11 S22 - S12 S21)^2) / (2 abs(S12 S21)), which holds for any real reference, so the 25 ohm of the common mode does not move it. Each figure is printed as ``name = number`` with the frequency at which it falls, as ``gain_ghz``, ``s11_ghz``, ``k_min_ghz`` and ``k_cm_min_ghz``, which no row judges.

The script prints no figure and exits with status 1 on a missing or unreadable file, a header other than the frequency and S_1_1 to S_4_4, a row of other than 33 numbers, a value that is not finite, a grid other than the deck's to 1e-6 of each frequency, a zero S12 S21 (K undefined), a figure that is not finite, or an upper-Q band whose abs(S) differs from the lower-Q band's by less than 1e-6 everywhere. Signoff then reports every row of the bench as not measured, with the script's reason.

``benches/sp_ac.sp`` is the cross-check deck. A source of 1 V differential drives INP and INN through 50 ohm a side and 50 ohm loads OUTP and OUTN, so Sdd21 is 2 (V(OUTP) - V(OUTN)) and Sdd11 is 2 (V(INP) - V(INN)) - 1. It runs ``ac`` at 5.25 GHz at each Q bound, switched as in the sp deck, and prints the real and imaginary parts of both.

Limitations
-----------

The model gives each coil's resistance at its ``frequency`` parameter, 5.25 GHz, and the bench keeps it at every frequency of the sweep. Above 5.25 GHz the skin effect gives more resistance than that, so K there reads low, which is safe. Below it K reads high. On the stand-in at ff_cold_high K is least at 8.76 GHz, 1.536, and with the coils' resistance taken at 0.1 GHz throughout it was 1.420 (an ngspice run of the deck with ``alterparam inductor2 frequency=1e8`` beside the upper bound, made while writing the bench and not kept as a test).

K of Sdd leaves out the mode conversion terms, which a symmetric driver does not have and a mismatched one has. As Architecture, Inductor model and own extraction, states, signoff's own K holds no route inductance.

Tests
-----

``tests/test_sp_bench.py`` holds the cross-checks and the script's own cases. The stand-in is ``tests/cases/sp/cascode_driver.spice``, a driver of kit devices and the model's inductor2 sized from the architecture's trial budgets (Architecture, The driver block, Budgets) without the feedback network: 0.56 pF series, 1.30 nH and 191 ohm to the bias node at each M1 gate, M1 of 60 fingers under M2 of 40 fingers mirrored 1:20 from the reference stack, 1.98 nH to VDD and 0.33 pF series at each output. ``tests/cases/sp/coil_lines.spice`` holds one coil_load coil in series in each line, its shunt branches off. The decks run in ngspice with one thread after a corner's header, written as signoff writes it, with the model library and the netlist. The results below were printed by ``pytest tests/test_sp_bench.py`` and a run of the same calculations at commit 939338c.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - case
     - compared with
     - result
   * - K of a tee of 10 ohm in, 200 ohm shunt and 20 ohm out
     - (2 Z11 Z22 - Z12^2) / Z12^2 = 1.31
     - 1.31 within 1e-15, a port swapped or K halved off by more than 0.1
   * - two such tees from INP to OUTP and INN to OUTN, 300 ohm across INP and INN, through the files and the script
     - the half circuits, 150 ohm across the tee for Sdd (K 1.744) and the tee alone for Scc (K 1.31)
     - both within the six printed digits
   * - Sdd and Scc of two equal tees, crossed tees, 300 ohm across the input pair and across the output pair, and INP and INN read the other way round
     - the half circuits' S from their Z-parameters, Sdd21 changing sign where the lines cross or the sides swap
     - within 1e-12
   * - random Sdd and Scc turned into a four-port by the relation of Bockelman and Eisenstadt
     - themselves
     - within 1e-12
   * - Sdd21 and Sdd11 of the sp deck at 5.25 GHz on the stand-in at tt, each Q bound
     - the ac deck
     - Sdd21 13.965 dB lower and 14.755 dB upper, Sdd11 -17.904 and -16.499 dB, all within 1e-8 dB and 1e-7 degrees, where 0.1 dB and 1 degree are required
   * - the series resistance from Sdd21 of the coil lines in each run, at tt and ff_cold_high, the instances giving no upper_q, 0 or 1
     - the model's resistance at that bound and temperature
     - 5.1466 and 3.4615 ohm at 27 C, 4.3251 and 2.8097 ohm at -40 C, within 3e-8
   * - the coil lines with a coupling line of k 0.1 in the included file
     - L (1 - k) for Sdd and L (1 + k) for Scc, L = 1.980 nH
     - within 2e-9
   * - the figures where a dip lies at the first or the last point in band, at 0.1 GHz, at 20 GHz and in band, in each mode, and a worse figure in the run that is not the figure's
     - the dip
     - the dip's value and frequency
   * - each file missing, empty, without points, with another header, a garbled, NaN or infinite value, a short row, a point more or less, another grid, runs equal within 1e-6, a zero S12 S21 and a zero Sdd21
     - failure
     - exit status 1 and the reason, no figure printed
   * - the bench through ``signoff sim --schematic`` on a scratch project with the stand-in, and with its coils replaced by a plain inductor
     - the direct run at tt, and failure
     - the same figures to five digits, and every row not measured with the script's reason

The stand-in through ``signoff sim`` at the three corners of the limits file, from the same test.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - gain_db (GHz)
     - s11_db (GHz)
     - k_min (GHz)
     - k_cm_min (GHz)
   * - tt
     - 13.744 (5.15)
     - -14.625 (5.35)
     - 1.663 (9.00)
     - 1.972 (11.41)
   * - ss_hot_low
     - 13.134 (5.15)
     - -15.176 (5.35)
     - 1.808 (9.24)
     - 2.107 (11.12)
   * - ff_cold_high
     - 14.083 (5.15)
     - -12.425 (5.35)
     - 1.536 (8.76)
     - 1.867 (11.41)

Run time
--------

On the stand-in at tt, on one core (``taskset -c 0``), the deck ran in 0.21 to 0.23 s of ngspice and the script in 0.20 s, and ``signoff sim`` of the bench at that corner took 1.1 s in all. The deck loads the circuit three times, once and at two resets, and runs four ``.sp`` analyses of 244 points in all, each from its own operating point. The stand-in holds eight transistors as single instances, so this does not predict the time on the extracted driver, where Magic writes every finger as its own device.
