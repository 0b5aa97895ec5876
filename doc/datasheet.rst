.. ==============================================================================
..  datasheet.rst   veecap 64 x 4 SRAM macro datasheet
.. ==============================================================================

Veecap 64 x 4 SRAM macro
========================

1. Design
---------

Veecap is a 64-word by 4-bit single-port SRAM macro on IHP SG13G2, built from
sg13_lv devices for a supply of 1.08 to 1.32 V and a temperature of -40 to
125 C. Each bit cell is a 6T latch with a MIM capacitor (cap_cmim) between its
two storage nodes, drawn over the cell. A particle strike on one node drags
the other node with it through the capacitor, which raises the critical charge
to more than 23 fC at every corner.

The array holds 16 rows of 16 columns and a replica column. Bit b of a word
sits in columns 4b to 4b+3 behind a 4:1 column mux, so adjacent cells of a row
belong to different words. A[5:2] selects the row and A[1:0] the column. The
periphery is self-timed. A replica bitline, pulled down by eight replica cells,
fires the sense amplifiers and ends the read wordline, and the MODE pin selects
the fast or the margin delay tap after it. Writes end on a separate write tap.
A small SystemVerilog control registers the inputs at the rising edge of CE
and starts each cycle.

The drawn array, shown below, is 66.8 um by 82.1 um (5484 um2, or 21.4 um2 a
bit) at a cell pitch of 3.8 um by 5.0 um. The MIM rules, not the transistors,
set the pitch. The periphery and the control are not drawn yet, so the area of
the whole macro is not known.

.. image:: array.png
   :width: 320px

2. Pins
-------

The macro has the pins listed below. Every input is sampled at the rising edge
of CE except OEB, which acts at once.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - CE
     - in
     - Clock, rising edge active
   * - CSB
     - in
     - Chip select, active low. High at the CE edge gives a deselected cycle
   * - WEB
     - in
     - Low for a write, high for a read
   * - OEB
     - in
     - High forces Q[3:0] to 0 at once, whatever the state of the control
   * - MODE
     - in
     - 0 for fast timing, 1 for margin timing
   * - A[5:0]
     - in
     - Word address
   * - D[3:0]
     - in
     - Write data
   * - Q[3:0]
     - out
     - Read data, held from one read until the next
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

3. Operation
------------

3.1 Read
~~~~~~~~

A read starts when CE rises with CSB low and WEB high. The control registers
A, D, WEB and MODE and raises START. The timing block turns the precharge off
and enables the predecoders, and one wordline rises together with the replica
wordline. When the replica bitline trips, the tap chosen by MODE passes and
SAE rises. The sense amplifiers resolve and the output latches load Q. The
wordline falls shortly after SAE, through a short path from the replica trip
to the row drivers, and then the precharge returns. DONE then tells the
control that the macro is idle.

3.2 Write
~~~~~~~~~

A write (CSB low, WEB low) runs in the same way with three differences. The
write drivers are enabled only after the precharge is off, the wordline ends
on the write tap instead of SAE, and the cycle ends with the wordline off, the
write drivers off and the precharge on, in that order. Q holds its last read
value through a write.

3.3 Deselected cycle, output enable and power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A deselected cycle raises no wordline, leaves the precharge on and fires no
sense amplifier. Q holds through it. OEB gates Q in transistors, so Q stays at
0 while OEB is high, also during and after the supply ramp.

The macro has no reset pin. Each sequencing flop of the control loads its idle
value at every CE edge with CSB high, so two deselected cycles bring any
power-up state to idle. Each latch of the timing block clears itself if it
powers up set.

A CE edge that arrives while DONE is still high is held by the control and
served when DONE falls. The window in which such an edge can still be lost was
measured on an earlier control netlist and not on the present one
(runs/held_access_tt.txt), so every cycle must respect the minimum cycle of
section 4.

4. Timing
---------

4.1 Cycle
~~~~~~~~~

The cycles below are the shortest that were simulated, at 50% duty. At these
cycles DONE fell at least 1 ns before the next CE edge at every corner, in
every access in which it was measured. The latest return of DONE after CE is
taken from the CI run of section 8.

.. list-table::
   :header-rows: 1
   :widths: 16 18 30 36

   * - MODE
     - Minimum cycle
     - Latest DONE return after CE
     - Where
   * - 0, fast
     - 10 ns
     - 8.338 ns, write; 8.282 ns, read
     - ss at 1.08 V and -40 C (write); ss_hot (read)
   * - 1, margin
     - 16 ns
     - 10.243 ns, read
     - ss_hot

The return of DONE after a write in margin mode was not measured. Margin mode
writes at the 16 ns cycle pass the invariants bench at every corner.

Every bench drives the inputs through 500 ohm with 100 ps edges and changes
them at the falling edge of CE, which leaves half a cycle of setup and hold
(5 ns in fast mode, 8 ns in margin mode). Each output is loaded with a
sg13g2_buf_1 and 20 fF. Setup and hold times at the pins were not
characterized.

4.2 Read access and bitline split
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Read access is taken from CE at 50% to the last Q at 50%, and the bitline
split on the selected pair at SAE at 50%. The figures below come from the CI
run, on the extracted array with the schematic periphery and the routed
control in transistors.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Corner
     - Access, fast (ns)
     - Access, margin (ns)
     - Split, fast (mV)
     - Split, margin (mV)
     - DONE return, fast / margin (ns)
   * - tt
     - 2.058
     - 2.547
     - 307.6
     - 873.7
     - 4.988 / 6.094
   * - ss_hot
     - 3.278
     - 4.121
     - 256.0
     - 769.0
     - 8.282 / 10.243
   * - ff_cold
     - 1.343
     - 1.656
     - 342.1
     - 950.1
     - 3.215 / 3.878
   * - sf_cold
     - 2.575
     - 3.230
     - 251.4
     - 766.2
     - 6.482 / 7.983
   * - fs_hot
     - 2.613
     - 3.184
     - 289.0
     - 779.4
     - 6.196 / 7.463
   * - Limit
     - 4
     - 8
     - 100 or more
     - 200 or more
     - cycle less 1 ns

The read access in fast mode splits into the stages below (CI run, fast mode).
The stage from the wordline to SAE is the one that MODE changes, and its
margin mode value is given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 16 17

   * - Corner
     - CE to START (ns)
     - START to wordline (ns)
     - Wordline to SAE (ns)
     - SAE to Q (ns)
     - Wordline to SAE, margin (ns)
   * - tt
     - 0.773
     - 0.614
     - 0.243
     - 0.429
     - 0.731
   * - ss_hot
     - 1.210
     - 0.971
     - 0.394
     - 0.704
     - 1.231
   * - ff_cold
     - 0.515
     - 0.401
     - 0.157
     - 0.271
     - 0.472
   * - sf_cold
     - 0.974
     - 0.761
     - 0.316
     - 0.524
     - 0.966
   * - fs_hot
     - 0.981
     - 0.774
     - 0.305
     - 0.553
     - 0.881

The replica wordline reaches 50% between 0.91 and 5.22 ps before the read
wordline at every corner in both modes.

Read access at tt against the supply is plotted below from the transistor
runs of runs/access_vdd_tt.txt (extracted array, schematic periphery, routed
control). At 1.2 V both modes repeat the CI run's figures. The model's curve
is not drawn, because the model is not built yet.

.. image:: access_vdd.png

The points of the plot, with the fast mode split and return of DONE of the
same runs, are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - VDD (V)
     - Access, fast (ns)
     - Access, margin (ns)
     - Split, fast (mV)
     - DONE return, fast (ns)
   * - 1.08
     - 2.600
     - 3.204
     - 279.0
     - 6.236
   * - 1.20
     - 2.058
     - 2.547
     - 307.6
     - 4.988
   * - 1.32
     - 1.701
     - 2.110
     - 336.4
     - 4.194

4.3 Write
~~~~~~~~~

The write margin is the time from the flip of the cell (both nodes within 10%
of their rails) to the earliest of the wordline falling, the write driver
releasing and the precharge returning. It is measured in fast mode at 1.08 V
and -40 C, at each process corner with its own resistor and capacitor corner,
on the extracted array (CI run).

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - Process
     - Write margin (ps)
     - Cell flip (ps)
     - Wordline pulse (ps)
     - DONE return (ns)
   * - tt
     - 1115.3
     - 1118.4
     - 2233.7
     - 6.296
   * - ss (wcs)
     - 1522.5
     - 1561.3
     - 3083.8
     - 8.338
   * - ff (bcs)
     - 789.7
     - 823.1
     - 1612.8
     - 4.806
   * - sf (wcs)
     - 1079.8
     - 1330.2
     - 2410.0
     - 6.463
   * - fs (bcs)
     - 1050.7
     - 996.6
     - 2047.3
     - 6.176
   * - Limit
     - 0 or more
     -
     -
     - cycle less 1 ns

In the same runs the precharge returns at least 672 ps after the write drivers
release (ff). At their own corners the checkerboard runs give a write wordline
of 1.11 ns (ff_cold) to 3.09 ns (ss_hot) in fast mode, and 2.84 ns at tt in
margin mode.

5. Characteristics across the corners
-------------------------------------

5.1 Corners
~~~~~~~~~~~

The corners below are those of the sign-off. Rows that set their own supply or
temperature say so.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.08
     - 125
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs
   * - sf_cold
     - sf
     - 1.08
     - -40
     - wcs
   * - fs_hot
     - fs
     - 1.08
     - 125
     - bcs

5.2 Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows of the specification stand as follows in the CI run. The source
column uses the terms of section 8. The worst value is the worst over every
corner that the row names, and section 5.3 gives each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 12 13 17 16 12

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - Invariants, both modes
     - 0 errors
     - 0
     - every corner
     - extracted array
     - met
   * - Checkerboard, fast mode, 256 bits
     - 0 errors
     - 0
     - every corner
     - extracted array
     - met
   * - Checkerboard, margin mode, 256 bits
     - 0 errors
     - 0
     - tt
     - extracted array
     - met
   * - Read access, fast
     - 4 ns
     - 3.278 ns
     - ss_hot
     - extracted array
     - met
   * - Read access, margin
     - 8 ns
     - 4.121 ns
     - ss_hot
     - extracted array
     - met
   * - Bitline split, fast
     - 100 mV
     - 251.4 mV
     - sf_cold
     - extracted array
     - met
   * - Bitline split, margin
     - 200 mV
     - 766.2 mV
     - sf_cold
     - extracted array
     - met
   * - Write margin, fast, 1.08 V, -40 C
     - 0 ps
     - 789.7 ps
     - ff (bcs)
     - extracted array
     - met
   * - Critical charge
     - 12 fC
     - 23.76 fC
     - fs_hot
     - extracted cell
     - met
   * - Read SNM, lowest of 50 samples, 1.08 V, 125 C
     - 80 mV
     - 172.98 mV
     - fs_hot
     - extracted cell
     - met
   * - Read energy, fast
     - 2 pJ
     - 3.219 pJ
     - tt
     - extracted array
     - missed
   * - Model access against transistors
     - 15%
     - none
     -
     - model
     - not built
   * - Standby leakage, 1.32 V, 125 C (stretch)
     - 5 uA
     - 2.386 uA
     - ff (bcs)
     - extracted array
     - met
   * - Critical charge (stretch)
     - 20 fC
     - 23.76 fC
     - fs_hot
     - extracted cell
     - met

5.3 Figures by corner
~~~~~~~~~~~~~~~~~~~~~

The bit cell and function figures at each corner are given below (CI run).
Critical charge is the lowest over both nodes and both polarities of the
strike, a double exponential with 5 ps rise and 50 ps fall. Read SNM is the
lowest of 50 fixed-seed mismatch samples at 1.08 V and 125 C, with the mean
and sigma of the same samples beside it.

.. list-table::
   :header-rows: 1
   :widths: 16 20 28 18 18

   * - Corner
     - Critical charge (fC)
     - Read SNM, lowest, mean, sigma (mV)
     - Invariants errors, both modes
     - Checkerboard errors, fast
   * - tt
     - 29.97
     - 196.96, 219.69, 8.39
     - 0
     - 0 (margin mode 0)
   * - ss_hot
     - 26.57
     - 216.72, 239.23, 8.47
     - 0
     - 0
   * - ff_cold
     - 30.85
     - 178.82, 201.33, 8.25
     - 0
     - 0
   * - sf_cold
     - 29.18
     - 221.05, 244.15, 8.24
     - 0
     - 0
   * - fs_hot
     - 23.76
     - 172.98, 194.82, 8.52
     - 0
     - 0

While OEB is high, Q stays at or below 13.73 mV at every corner in the
invariants bench, from a supply of 0.3 V on.

5.4 Critical charge against supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Critical charge of the extracted bit cell at fs_hot (125 C, smallest MIM),
its worst corner, and at tt is plotted below from runs/qcrit_vdd.txt. A
strike on a node holding 1 sets the figure at every point, and a node holding
0 needs about 1.8 times the charge.

.. image:: qcrit_vdd.png

The points of the plot are given below, with the charge for a strike on the
node holding 0 beside them.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - VDD (V)
     - fs_hot, node at 1 (fC)
     - fs_hot, node at 0 (fC)
     - tt, node at 1 (fC)
     - tt, node at 0 (fC)
   * - 1.08
     - 23.76
     - 42.71
     - 27.10
     - 48.11
   * - 1.20
     - 26.37
     - 47.96
     - 29.97
     - 53.99
   * - 1.32
     - 28.97
     - 53.17
     - 32.78
     - 59.77

5.5 Energy and leakage
~~~~~~~~~~~~~~~~~~~~~~

The read energy in fast mode at tt is 3.219 pJ from the supply charge of one
read cycle, CE edge to CE edge, against the 2 pJ limit of the specification.
The bitline swing of the selected row at the read wordline's fall is 303.9 mV
there. The same read is split by block below (runs/energy_blocks_tt.txt, a
rerun of the energy bench with one supply a block).

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Block
     - Energy (pJ)
   * - Bit slices: precharge, mux, sense amplifier, write driver, output
     - 0.849
   * - Row decoder and replica wordline
     - 0.283
   * - Column decoder
     - 0.113
   * - Timing
     - 0.853
   * - Routed control with its pin and net buffers
     - 1.108
   * - Output loads of the bench
     - 0.007
   * - Total
     - 3.213

The array draws its energy through the precharge, so it shows none of its own.
The rerun's total is 3.213 pJ against the bench's 3.219 pJ. The standby
leakage of the array at ff, 1.32 V and 125 C (bcs) is 2.386 uA, of which the
cells take 1.914 uA and the bitlines 0.472 uA.

5.6 Mismatch of the periphery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The project's mismatch rows are given below (CI run, fixed seeds). The sense
amplifier runs as a schematic, and the write flip on the column bench with the
extracted bit cell and the schematic column periphery.

.. list-table::
   :header-rows: 1
   :widths: 34 14 24 28

   * - Figure
     - Corner
     - Value
     - Bound of the project
   * - Sense amplifier offset, 20 samples
     - ss_hot
     - -28.11 to 18.80 mV
     - within 100 mV
   * - Sense amplifier offset sigma
     - ss_hot
     - 11.25 mV
     - 15 mV or less
   * - Write flip of a cell, 10 samples
     - sf_cold
     - 1207.5 to 1379.9 ps
     - 1500 ps or less
   * - Read current of one cell
     - ss_hot
     - 37.21 uA
     - 15 uA or more

The read current of one cell into a held bitline comes from the sign-off of
the drawn array (signoff/array.toml) in the same CI run. It is 70.59 uA at tt
and 117.76 uA at ff_cold.

6. Crossings of the ranges
--------------------------

Outside CI, the shortest benches ran at four crossings of the ranges that the
corners do not cover (runs/crossings.txt). The access figures below are on
the extracted array with the schematic periphery.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Crossing
     - Access, fast (ns)
     - Access, margin (ns)
     - Split, fast (mV)
     - Critical charge (fC)
     - Leakage at 125 C (uA)
   * - ss_cold: ss, 1.08 V, -40 C, wcs
     - 3.326
     - 4.193
     - 277.3
     - 28.86
     - 0.040
   * - ff_hot_low: ff, 1.08 V, 125 C, bcs
     - 2.041
     - 2.504
     - 256.6
     - 24.49
     - 2.055
   * - ss_cap_bcs: ss, 1.08 V, 125 C, bcs
     - 3.214
     - 3.978
     - 256.7
     - 24.02
     - 0.040
   * - ff_cap_wcs: ff, 1.32 V, -40 C, wcs
     - 1.375
     - 1.703
     - 340.9
     - 34.40
     - 2.386

The crossings ran the qcrit, snm, leakage, access, column, sa_offset and
timing benches, and one write run. Every row of the specification among them
is met there. Two bounds of the project are missed, and both stand in
signoff/pending. The sense amplifier offset sigma is 16.63 mV at ff_hot_low
against 15 mV, with every sample within 100 mV. The write flip of a cell is
1615.8 ps at ss_cold and 1537.8 ps at ss_cap_bcs against 1500 ps, while the
write bench still gives 1522 ps of write margin at ss, 1.08 V and -40 C, and
1375 ps at ss_cap_bcs with 125 C.

7. Not measured
---------------

The following figures are not given, because they have not been measured.

* Read and write failure probability against supply, and the model's access
  time. Both come from the Python model, which is not built.
* Setup and hold times of the inputs against CE, and cycles shorter than 10 ns
  in fast mode and 16 ns in margin mode.
* The return of DONE after a write in margin mode, and the write margin in
  margin mode.
* The window in which a CE edge during DONE is lost, on the present control.
* Read energy in margin mode, write energy, and read energy at any corner but
  tt. Standby leakage at any point but ff, 1.32 V and 125 C and the crossings.
* Any figure of the drawn periphery or control, since only the array is drawn.
  The area of the whole macro is not known for the same reason.
* Power-up with the control starting from all ones, since its co-simulation
  starts every flop at zero.
* Noise. No noise analysis was run, and the transient runs carry no device
  noise.

8. Sources and runs
-------------------

Every figure above names its source in one of the terms below. The
specification's rows on the whole macro are measured on the extracted array
with the schematic periphery, which the sign-off reports as met on the
schematic, since part of the circuit is not drawn.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Source
     - Circuit simulated
   * - extracted array
     - The extracted array and replica column with the schematic periphery
       (xschem leaves and SPICE above them). The access, write and energy
       benches run the routed control in kit transistors, and the invariants
       and checkerboard benches run it through d_cosim.
   * - extracted cell
     - The extracted bit cell alone
   * - schematic
     - The xschem schematic of the block
   * - model
     - The Python model, not built yet

The runs that gave the figures are listed below. Each record under ``runs/``
holds the command that made it.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Run
     - Command and design
     - Record
   * - CI run
     - ``bash .ci/run`` on a clean clone of commit b52b7ea, on 8 cores. It
       ended SIGNOFF PASS for the array and SIGNOFF OPEN for the macro, open
       on the read energy and the model.
     - runs/ci_run.log, runs/ci_time.txt, and runs/ci_figures.txt for every
       figure by corner
   * - Supply sweeps
     - ``signoff sim`` of the access and qcrit benches at 1.08, 1.2 and
       1.32 V on commit 94ecec5, whose circuits are those of the CI run
     - runs/access_vdd_tt.txt, runs/qcrit_vdd.txt
   * - Crossings
     - ``signoff sim runs/crossings.toml`` at four crossings
     - runs/crossings.txt
   * - Energy by block
     - The energy bench rerun with one supply a block
     - runs/energy_blocks_tt.txt

The plots are drawn by doc/plots.py (``make plots``) from the records of the
supply sweeps.
