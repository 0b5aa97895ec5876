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
and starts each cycle. Its registers are clocked through sg13g2_lgcp_1 clock
gates, so a CE edge clocks only the registers that its cycle needs.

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
and raises WLE to the row drivers, and one wordline rises together with the
replica wordline. When the replica bitline trips, the tap chosen by MODE passes and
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

Each write driver pulls its low data line to ground and, once the line is
down, kicks it below ground through a 26 fF MIM capacitor, which drives the
cell's pass gate harder at the slow corners. Nothing in the kick circuit
switches in a read. Its design and its runs at the crossings are in
runs/write_flip_ss_cold.txt.

3.3 Deselected cycle, output enable and power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A deselected cycle raises no wordline, leaves the precharge on and fires no
sense amplifier. Q holds through it. OEB gates Q in transistors, so Q stays at
0 while OEB is high, also during and after the supply ramp.

CE has no pin buffer of its own. The control's clock root, one
sg13g2_buf_4, is placed at the CE pin, and there is no clock tree. The
address, mode and write enable registers are clocked through two
sg13g2_lgcp_1 clock gates that pass selected edges only, and the write data
registers through one that passes write edges only. A deselected edge
therefore clocks only the sequencing flops and a latch of CSB, and the
address and data pins may toggle in a deselected cycle without loading the
core. The flow buffers neither the inputs nor the outputs of the control,
since every other pin has the macro's own sg13g2_buf_1. START is driven by a
single sg13g2_buf_1 that the flow keeps as it is. In the CI run of commit
91897ca the routed control closes at the flow's slow and fast corners with
0.0477 ns of setup slack and 0.1209 ns of hold slack, START arrives
0.0052 ns after the latest address and data, and no violation is reported.

The macro has no reset pin. After a deselected edge the registers are
cleared from ``active`` and the CSB latch, and every output of the control
goes to zero in that deselected cycle. Two deselected cycles therefore bring
any power-up state to a known idle state. Each latch of the timing block
clears itself if it powers up set.

The request of the control toggles on every selected edge, and its next
state does not depend on DONE or on the acknowledge. A CE edge that arrives
while DONE is high is held and served when DONE falls. This was measured on
the whole macro in fast mode at 10 ns cycles, with a read edge moved across
DONE's rise after a write, in steps of 50 ps or less (runs/held_edge.txt,
on commit 4b8dbcf, which holds the design of commit 35725c0). No read was
lost at ss_hot from 204.2 ps before to 332.6 ps after DONE's rise, nor at
sf_cold from 222.2 ps before to 298.7 ps after it. The earlier run on
commit a804296, with CE's own pin buffer and the core before its sizing,
served every edge from 204.9 ps before to 301.3 ps after DONE's rise at
ss_hot and from 234.7 ps before to 267.8 ps after it at sf_cold.

A read held to the middle of the DONE-high window of a write in the same
column, 1017.2 ps after DONE's rise at ss_hot and 782.2 ps after it at
sf_cold, was served when DONE fell and read the right word at both corners.
When its wordline rose, every bitline of the read columns was at 1092 mV or
more (runs/held_read.txt, on commit f3fa038, which holds the design of
commit 35725c0). Every cycle must still respect the minimum cycle of
section 4.

4. Timing
---------

4.1 Cycle
~~~~~~~~~

The cycles below are the shortest that were simulated, at 50% duty. At these
cycles DONE fell at least 1 ns before the next CE edge at every corner, in
every access in which it was measured. The latest return of DONE after CE is
taken from the CI run of section 9.

.. list-table::
   :header-rows: 1
   :widths: 16 18 30 36

   * - MODE
     - Minimum cycle
     - Latest DONE return after CE
     - Where
   * - 0, fast
     - 10 ns
     - 8.063 ns, read; 8.117 ns, write
     - ss_hot (read); ss at 1.08 V and -40 C (write)
   * - 1, margin
     - 16 ns
     - 10.070 ns, read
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
run of commit 91897ca, on the extracted array with the schematic periphery
and the routed control in transistors.

Every transistor split in this datasheet is the smallest of the four
selected pairs in the access bench's read of word 0x3F (row 15, columns 3,
7, 11 and 15). The other words of that row hold 0, so every neighbouring
column discharges its BL. The drawn array runs the BLB lines of each
mirrored pair of columns side by side, with no shield between them. Where
a selected column reads 0, so that its BLB is the reference, and its mirror
column holds 1, as in a physical checkerboard, the mirror's falling BLB
pulls the reference down through that coupling and lowers the split. The
checkerboard bench reads its 32 words of 0 in that case, with no error in
the CI run, but does not measure the split, and no bench does.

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
     - 2.000
     - 2.512
     - 317.8
     - 933.0
     - 4.862 / 5.990
   * - ss_hot
     - 3.226
     - 4.073
     - 264.8
     - 809.6
     - 8.063 / 10.070
   * - ff_cold
     - 1.304
     - 1.631
     - 350.4
     - 1008.9
     - 3.124 / 3.792
   * - sf_cold
     - 2.520
     - 3.186
     - 263.3
     - 792.2
     - 6.268 / 7.811
   * - fs_hot
     - 2.553
     - 3.169
     - 294.0
     - 836.8
     - 6.044 / 7.327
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
     - 0.600
     - 0.711
     - 0.235
     - 0.454
     - 0.753
   * - ss_hot
     - 0.949
     - 1.139
     - 0.389
     - 0.748
     - 1.251
   * - ff_cold
     - 0.401
     - 0.464
     - 0.151
     - 0.288
     - 0.479
   * - sf_cold
     - 0.759
     - 0.891
     - 0.316
     - 0.554
     - 0.983
   * - fs_hot
     - 0.766
     - 0.911
     - 0.293
     - 0.583
     - 0.920

CE to START at ss_hot is 0.949 ns, and 0.998 ns at the slowest access of the
bench, against 1.133 ns in the CI run of commit 945b656, before the clock
root was moved to the CE pin. START to wordline is 71 ps longer there than
in that run. START's single buffer gives a slower edge into the timing block
(about 50 ps in runs/energy_control_r2_tt.txt), and the row driver's
wordline PMOS is smaller. The replica wordline reaches 50% between 1.83 and
9.83 ps before the read wordline at every corner in both modes.

Read access at tt against the supply is plotted below from the transistor runs
of runs/access_vdd_tt.txt (extracted array, schematic periphery, routed
control). These runs came before the margin write delay line was gated by the
mode, before the sense amplifier's latch pull-ups were lengthened, and before
the clock-gated control, the sizing of the core to its loads, the clock root
at the CE pin and the faster replica trip. They were not rerun on this
design. At 1.2 V their access is 2.9% longer than that of the CI run of
commit 91897ca in fast mode and 1.4% longer in margin mode. The lines are
the model's access in each mode, refitted from the model bench run at tt
(runs/model_curves.txt), and section 7 compares the two.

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
on the extracted array (CI run of commit 91897ca). Word 0x3F is written 0x5
and then 0xA, so two of its cells are written 1 over 0 (rising flip) and two
0 over 1 (falling flip) in one wordline pulse. Both flips are given, and the
write margin is the worse of the two margins.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Process
     - Write margin (ps)
     - Flip, rising (ps)
     - Flip, falling (ps)
     - Wordline pulse (ps)
     - DONE return (ns)
   * - tt
     - 1237.4
     - 958.1
     - 1001.5
     - 2238.9
     - 6.131
   * - ss (wcs)
     - 1852.8
     - 1263.3
     - 1299.5
     - 3152.4
     - 8.117
   * - ff (bcs)
     - 868.4
     - 725.8
     - 767.7
     - 1636.1
     - 4.638
   * - sf (wcs)
     - 1301.7
     - 1091.3
     - 1140.7
     - 2442.5
     - 6.268
   * - fs (bcs)
     - 1176.5
     - 872.4
     - 908.8
     - 2085.3
     - 5.984
   * - Limit
     - 0 or more
     -
     -
     -
     - cycle less 1 ns

The falling flip is the later one at every corner, so it sets the write
margin. The margin of the rising flip is 1280.8 ps at tt and 910.2 ps at ff.
In the same runs the precharge returns at least 662.4 ps after the write
drivers release (ff). At their own corners the fast mode checkerboard runs of
the CI run give a write wordline of 1.13 ns (ff_cold) to 3.17 ns (ss_hot),
and 1.81 to 1.83 ns at tt. The margin mode checkerboard at tt gives a write
wordline of 2.92 to 2.95 ns. Those benches run at looser tolerances than the
others, which read the wordline up to 3% long
(runs/functional_tolerance.txt).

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

The rows of the specification stand as follows in the CI run of commit
91897ca, which runs the design of commit 35725c0. The source column uses
the terms of section 9. The worst value is the worst over every
corner that the row names, and sections 5.3 and 7.3 give each corner. The
bitline split is that of the read named in section 4.2.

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
     - 3.226 ns
     - ss_hot
     - extracted array
     - met
   * - Read access, margin
     - 8 ns
     - 4.073 ns
     - ss_hot
     - extracted array
     - met
   * - Bitline split, fast
     - 100 mV
     - 263.3 mV
     - sf_cold
     - extracted array
     - met
   * - Bitline split, margin
     - 200 mV
     - 792.2 mV
     - sf_cold
     - extracted array
     - met
   * - Write margin, fast, 1.08 V, -40 C
     - 0 ps
     - 868.4 ps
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
     - 2.598 pJ
     - tt
     - extracted array
     - missed
   * - Model access against transistors, fast
     - 15%
     - 5.83%
     - ss_hot
     - model
     - met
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

The bit cell and function figures at each corner are given below (CI run of
commit 91897ca).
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
     - 0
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

The margin mode checkerboard at tt read its 256 bits with no error. While
OEB is high, Q stays at or below 9.95 mV (ff_cold) at every corner in the
invariants bench of the CI run, from a supply of 0.3 V on.

5.4 Critical charge against supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Critical charge of the extracted bit cell at fs_hot (125 C, smallest MIM),
its worst corner, and at tt is plotted below from runs/qcrit_vdd.txt. A
strike on a node holding 1 sets the figure at every point, and a node holding
0 needs about 1.8 times the charge. These runs were made on commit 94ecec5
and were not rerun on this design. They simulate the extracted bit cell
alone, which has not changed since, and their points at fs_hot and 1.08 V
and at tt and 1.2 V equal those of the CI run of commit 91897ca.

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

The read energy in fast mode at tt is 2.598 pJ from the supply charge of one
read cycle, CE edge to CE edge, against the 2 pJ limit of the specification
(CI run of commit 91897ca, extracted array). The bitline swing of the
selected row at the read wordline's fall is 332.3 mV there. A deselected
cycle between two deselected cycles, with every address and data pin
toggling, takes 0.248 pJ in the same run. The first deselected cycle after
an access costs more, because its edge clears the registers to zero
(section 3.3) and the row and column decoders follow them. So does a
deselected cycle in which CSB falls for the next access, since the fall
switches CSB's pin buffer, the CSB latch and the enable latches of the
selected-edge clock gates (and of the write gate before a write), and lets
go of the clear. Neither was measured on this design.
The read is split by block below (runs/energy_read_attempts.txt, attempt 6,
the energy bench rerun with one supply a block on commit 35725c0, whose
total equals that of the CI run).

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Block
     - Energy (pJ)
   * - Bit slices: precharge, mux, sense amplifier, write driver, output
     - 0.684
   * - Row decoder and replica wordline
     - 0.231
   * - Column decoder
     - 0.079
   * - Timing
     - 0.638
   * - Routed control with its pin and net buffers
     - 0.959
   * - Output loads of the bench
     - 0.007
   * - Total
     - 2.598

The array draws its energy through the precharge, so it shows none of its own.
The control's share was split further with one supply for each of its cells
and each pin buffer of the macro, on the present control with the core
before attempt 6 (runs/energy_control_r2_tt.txt, read_pj 2.791 there), as
listed below.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Cell group of the control
     - Energy (pJ)
   * - Flops (sg13g2_dfrbpq_1 and _2)
     - 0.559
   * - Clock gates and CSB latch (sg13g2_lgcp_1, sg13g2_dllrq_1)
     - 0.182
   * - Clock root (sg13g2_buf_4, also CE's pin buffer)
     - 0.073
   * - START's gates and buffer
     - 0.078
   * - Other cells of the control
     - 0.020
   * - Pin buffers of the macro
     - 0.042
   * - DONE's net buffer
     - 0.023

The standby leakage of the array at ff, 1.32 V and 125 C (bcs) is 2.386 uA, of
which the cells take 1.914 uA and the bitlines 0.472 uA.

5.6 Mismatch of the periphery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The project's mismatch rows are given below (CI run of commit 91897ca, fixed
seeds). The sense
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
     - -28.11 to 20.71 mV
     - within 100 mV
   * - Sense amplifier offset sigma
     - ss_hot
     - 12.33 mV
     - 15 mV or less
   * - Write flip of a cell, 10 samples
     - sf_cold
     - 1020.0 to 1158.2 ps
     - 1500 ps or less
   * - Read current of one cell
     - ss_hot
     - 37.21 uA
     - 15 uA or more
   * - Sense amplifier offset, mean and six sigma, model
     - tt
     - 68.38 mV
     - 100 mV or less

The read current of one cell into a held bitline comes from the sign-off of
the drawn array (signoff/array.toml) in the same CI run. It is 70.59 uA at tt
and 117.76 uA at ff_cold. The model's offset comes from the 20 sense
amplifiers of the model bench at the corner's supply.

6. Crossings of the ranges
--------------------------

Outside CI, the shortest benches ran at four crossings of the ranges that the
corners do not cover (runs/crossings.txt). The access figures below are on
the extracted array with the schematic periphery, and the split is that of
the read named in section 4.2.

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
timing benches, and one write run, on the design before the kicked write
driver and the longer latch pull-ups of the sense amplifier. Every row of the
specification among them is met there. Two bounds of the project were missed
in those runs and are met by the later design. The sense amplifier offset
sigma at ff_hot_low was 16.63 mV against 15 mV, and is 14.25 mV with the
latch pull-ups at 2u/0.2u (runs/sa_offset_ff_hot_low.txt). The write flip of
a cell was 1615.8 ps at ss_cold and 1537.8 ps at ss_cap_bcs against 1500 ps,
and with the kicked data line the column bench gives 1283.5 to 1359.9 ps at
ss_cold and 1294.2 to 1354.6 ps at ss_cap_bcs over the same 5 samples
(runs/write_flip_ss_cold.txt). None of the crossing figures above was rerun
on this design, with the clock-gated control, the core sized to its loads,
the clock root at the CE pin and the faster replica trip.

7. Model
--------

7.1 Stages
~~~~~~~~~~

The Python model (veecap/model.py) predicts the read access in each mode and
the read and write failure probability of one bit from block figures. The
model bench measures every block figure at 1.08, 1.2 and 1.32 V at the corner
under study, and the model carries each figure to any supply between them by
the parabola through the three points. The block runs use the netlist of the
transistor benches, so the array and the bit cell are extracted and the
periphery is schematic.

The read access is the sum of the four stages below. V is the supply.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Stage
     - Equation
     - Block run
   * - CE to START
     - t_control
     - The routed control alone, in kit transistors
   * - START to wordline
     - t_decode
     - Decoder and timing without the array: precharge release, wordline
       enable and row driver gates
   * - Wordline to SAE
     - t_skew + C_rbl (V/2) / I_rbl + t_trip
     - Extracted array with one bit slice for I_rbl and C_rbl. Trip and tap
       gates, fed by a ramp of the replica slope, for t_trip in each mode
   * - SAE to Q
     - t_output
     - Four sense amplifiers and output latches at the predicted split

The split at SAE is I_cell (t_develop - t_skew) / C_bl, limited to the supply.
C_bl is found from the time that the cell current takes to pull a floating
bitline down by 100 mV, and C_rbl from the time that the replica current takes
to pull the replica bitline to half the supply. Each capacitance is the mean
of its values at the three supplies.

The failure probabilities are Gaussian tails of the mismatch samples listed
below, each set drawn with a fixed seed.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Failure
     - Counted as
     - Samples at each supply
   * - Read
     - Split less the mean offset below the offset, plus SNM below zero. The
       sum bounds the union of the two.
     - 20 sense amplifiers (seed 202), 50 bit cells (seed 101)
   * - Write
     - Cell flip later than the fast mode write pulse
     - 10 bit cells written through their write drivers (seed 303)

The critical charge is fitted as well and printed by the bench, but it enters
neither probability.

7.2 Effects left out
~~~~~~~~~~~~~~~~~~~~

The model leaves out the following effects.

* The fall of cell current as the bitline drops. Both capacitances are
  effective values that absorb it, one for every supply.
* The delay between the wordline's 50% point and the turn-on of the access
  device. The bitline is taken to start falling at the 50% point.
* The development after SAE, while the wordline falls.
* A split that changes while the sense amplifier resolves. The sense and
  output delay is measured at a fixed split.
* Wire resistance, since the extracted array holds capacitance only.
* The data held by the neighbouring cells, in both failure probabilities.
* Writes in margin mode.

7.3 Agreement with transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench compares the model's fast mode access with the access run of
the whole macro in transistors at the corner's own supply. The stages of both
at tt and ss_hot are given below (model bench of the CI run of commit
91897ca). The transistor stages are measured on the bench's own access run.
Its split is that of word 0x3F with the neighbouring columns at 0
(section 4.2), and the model leaves out the neighbours' data (section 7.2).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Stage (ns)
     - tt, transistors
     - tt, model
     - ss_hot, transistors
     - ss_hot, model
   * - CE to START
     - 0.600
     - 0.612
     - 0.949
     - 0.951
   * - START to wordline
     - 0.711
     - 0.684
     - 1.139
     - 1.093
   * - Wordline to SAE
     - 0.235
     - 0.174
     - 0.389
     - 0.276
   * - SAE to Q
     - 0.454
     - 0.439
     - 0.748
     - 0.718
   * - Access
     - 2.000
     - 1.908
     - 3.226
     - 3.038
   * - Split (mV)
     - 317.8
     - 308.9
     - 264.8
     - 270.8

The model's access is 4.59% shorter than the transistors' at tt and 5.83%
shorter at ss_hot, against the 15% that the specification allows at each
corner. The wordline to SAE stage is where the model falls short most, by
61 ps at tt and 113 ps at ss_hot, against a total of 92 and 188 ps. START
to wordline is 27 and 46 ps short.

The sign-off runs the model bench at all five corners, and the same CI run
gave the access figures below. The transistor access comes from
the bench's own access run and equals that of the access bench at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Access, transistors (ns)
     - Access, model (ns)
     - Model error
     - Split, transistors / model (mV)
   * - tt
     - 2.000
     - 1.908
     - -4.59%
     - 317.8 / 308.9
   * - ss_hot
     - 3.226
     - 3.038
     - -5.83%
     - 264.8 / 270.8
   * - ff_cold
     - 1.304
     - 1.259
     - -3.47%
     - 350.4 / 328.7
   * - sf_cold
     - 2.520
     - 2.392
     - -5.09%
     - 263.3 / 248.4
   * - fs_hot
     - 2.553
     - 2.407
     - -5.71%
     - 294.0 / 303.7

The model is shorter than the transistors at every corner, by 5.83% at worst
(ss_hot) and 3.47% at least (ff_cold).

Against supply at tt, the model's curve (runs/model_curves.txt) and the
transistor points of runs/access_vdd_tt.txt compare as follows. Both are
drawn in the plot of section 4.2. Both records are of earlier designs and
were not rerun on this one. The curve was refitted from the model bench of
an earlier CI run, and at 1.2 V it lies 5.2% above the model's access of
the CI run of commit 91897ca in fast mode.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - VDD (V)
     - Fast, model / transistors (ns)
     - Fast, model error
     - Margin, model / transistors (ns)
     - Margin, model error
   * - 1.08
     - 2.515 / 2.600
     - -3.28%
     - 3.125 / 3.204
     - -2.48%
   * - 1.20
     - 2.007 / 2.058
     - -2.50%
     - 2.502 / 2.547
     - -1.78%
   * - 1.32
     - 1.680 / 1.701
     - -1.22%
     - 2.102 / 2.110
     - -0.40%

7.4 Failure probability
~~~~~~~~~~~~~~~~~~~~~~~

The failure probability of one bit in one access, as log10, is given below at
tt and ss_hot from the model (model bench of the CI run of commit 91897ca).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - VDD (V)
     - tt, read, fast
     - tt, read, margin
     - tt, write
     - ss_hot, read, fast
     - ss_hot, read, margin
     - ss_hot, write
   * - 1.08
     - -150.4
     - -150.4
     - -97.6
     - -129.3
     - -136.9
     - -109.4
   * - 1.20
     - -164.0
     - -183.8
     - -152.8
     - -137.8
     - -165.6
     - -147.1
   * - 1.32
     - -160.4
     - -216.8
     - -228.6
     - -136.6
     - -193.8
     - -185.1

The SNM sets the margin mode read figure, which falls with supply as the
SNM grows. At tt and 1.08 V it sets the fast figure too, so both modes give
the same figure there. In fast mode the split against the offset sets the
figure from 1.2 V on at tt and at every supply at ss_hot. The fast read
figure rises again from 1.2 to 1.32 V at both corners, because the offset
sigma grows faster than the split. The write
figure falls with supply at both corners, because the cell's flip, helped by
the kicked data line, shortens faster than the fast write pulse. Of these
two corners, the worst figure is -97.6, a write at tt and 1.08 V.

The plot below gives the same kind of figure over the supply range in steps
of 20 mV. It was refitted (runs/model_curves.txt) from the model bench of an
earlier CI run, before the clock-gated control and the sizing of the core,
and was not redrawn for this design, so its values differ from the table
above.

.. image:: failure_vdd.png

The model bench of the CI run gives the failure figures at 1.08, 1.2 and
1.32 V at all five corners. The worst of the three supplies at each corner
is given below, as log10, with the supply where it falls.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Read, fast
     - Read, margin
     - Write
   * - tt
     - -150.4 (1.08 V)
     - -150.4 (1.08 V)
     - -97.6 (1.08 V)
   * - ss_hot
     - -129.3 (1.08 V)
     - -136.9 (1.08 V)
     - -109.4 (1.08 V)
   * - ff_cold
     - -139.7 (1.32 V)
     - -158.1 (1.08 V)
     - -147.1 (1.08 V)
   * - sf_cold
     - -146.6 (1.08 V)
     - -184.5 (1.08 V)
     - -93.0 (1.08 V)
   * - fs_hot
     - -92.1 (1.32 V)
     - -96.3 (1.08 V)
     - -73.6 (1.08 V)

The worst write figure is -73.6, at fs_hot and 1.08 V. At that corner's own
supply the fast write pulse of 2062 ps lies 18.2 sigma above the mean cell
flip of 984 ps (sigma 59 ps). The worst fast read figure is -92.1, at fs_hot
and 1.32 V. The figures at tt and ss_hot equal those of the table above, which
comes from the same runs.

8. Runs outside the sign-off and figures not measured
-----------------------------------------------------

Beyond the benches of the sign-off, the recorded runs below checked
patterns, a power-up state and held edges that CI does not run. Each found
no error. The inverse and walking patterns ran on an earlier design, before
the margin write delay line was gated, and were not rerun on this
design. Their benches now ramp the supply over 200 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Run
     - What was checked
     - Record
   * - Inverse and walking patterns
     - Every cell of all 64 words flipped by a write and read back (256
       bits), and fourteen distinct walking words (56 bits), at tt in fast
       mode, on an earlier design
     - runs/patterns_tt.txt
   * - All-one power-up
     - The invariants sequence with all 15 flops and the four latches of
       the routed control starting at one, at tt, in fast mode with some
       margin mode cycles, on commit f3fa038 (the design of commit
       35725c0). No wordline or write enable rose during the supply ramp.
     - runs/powerup_ones.txt
   * - Held edge
     - A read edge moved across DONE's rise after a write, in steps of
       50 ps or less, at ss_hot and sf_cold in fast mode, on commit
       4b8dbcf (the design of commit 35725c0). No read was lost from
       204.2 ps before to 332.6 ps after DONE's rise at ss_hot, nor from
       222.2 ps before to 298.7 ps after it at sf_cold.
     - runs/held_edge.txt
   * - Held read
     - A read in the same column as the preceding write, held to the
       middle of the write's DONE-high window, at ss_hot and sf_cold in
       fast mode, on commit f3fa038 (the design of commit 35725c0). The
       right word was read.
     - runs/held_read.txt

The following figures are not given, because they have not been measured.

* The model at any crossing.
* The inverse and walking patterns in margin mode and at any corner but
  tt.
* Setup and hold times of the inputs against CE, and cycles shorter than 10 ns
  in fast mode and 16 ns in margin mode.
* The return of DONE after a write in margin mode, and the write margin in
  margin mode.
* Held edges and held reads outside ss_hot and sf_cold.
* Read energy in margin mode, write energy, and read energy at any corner but
  tt. Standby leakage at any point but ff, 1.32 V and 125 C and the crossings.
* Any figure of the drawn periphery or control, since only the array is drawn.
  The area of the whole macro is not known for the same reason.
* Power-up with the control starting from all ones at any corner but tt or
  in margin mode, and from any state but all zeros (the co-simulation of the
  invariants and checkerboard benches) and all ones.
* The supply sweeps of access and critical charge, the crossings, the
  model's curves and the inverse and walking patterns on this design.
* Noise. No noise analysis was run, and the transient runs carry no device
  noise.

9. Sources and runs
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
       and checkerboard benches run it through d_cosim, at reltol 2e-3 and a
       charge tolerance of 3e-14 C (runs/functional_tolerance.txt). The
       d_cosim stand-in delays its outputs by 0.82 ns, the routed control's
       CE to START at ss_hot (0.952 ns) less the 0.133 ns of pin buffer,
       bridges and net buffer that the benches add around it.
   * - extracted cell
     - The extracted bit cell alone
   * - schematic
     - The xschem schematic of the block
   * - model
     - The Python model, fitted from the block runs of the model bench at
       the same corner (section 7)

The runs that gave the figures are listed below. Each record under ``runs/``
holds the command that made it.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Run
     - Command and design
     - Record
   * - CI run
     - ``bash .ci/run`` on a clean clone of commit 91897ca, on 8 cores, in
       1 h 19 min (494.2 core-minutes). Commit 91897ca holds the design of
       commit 35725c0 and adds records only. The run exited 0 with SIGNOFF
       PASS for the array and SIGNOFF OPEN for the macro, whose 26 of 27
       rows were met and whose read energy is missed and listed as open.
       Every run gave its figures, and the three planted faults of the
       macro and the one of the array were caught. Every figure of sections
       4.1 to 4.3, 5.2, 5.3, 5.5 (read and idle energy, bitline swing,
       leakage), 5.6, 7.3 and 7.4 comes from this run unless another record
       is named. The CI run of commit b4e6a5f, with the same circuits, gave
       every figure again to the last digit in 1 h 30 min on another
       machine of 8 cores (555.6 core-minutes).
     - runs/ci_figures.txt for every figure by corner and runs/ci_run.log,
       both of the run of b4e6a5f, and runs/ci_time.txt for the cost by
       bench of both runs.
   * - Supply sweeps
     - ``signoff sim`` of the access and qcrit benches at 1.08, 1.2 and
       1.32 V on commit 94ecec5, before the margin write delay line was
       gated
     - runs/access_vdd_tt.txt, runs/qcrit_vdd.txt
   * - Crossings
     - ``signoff sim runs/crossings.toml`` at four crossings
     - runs/crossings.txt
   * - Energy by block
     - The energy bench at tt rerun with one supply a block on commit
       35725c0 (attempt 6), and with one supply for each cell group of the
       control on the same control with the core before attempt 6
     - runs/energy_read_attempts.txt, runs/energy_control_r2_tt.txt
   * - Model curves
     - ``runs/model_curves.py`` on the tt and ss_hot model bench folders of
       an earlier CI run, before the clock-gated control
     - runs/model_curves.txt
   * - Patterns
     - ``signoff sim`` of the inverse and walking benches at tt, through
       ``make -j2 patterns`` started on commit 01039ed
     - runs/patterns_tt.txt
   * - All-one power-up
     - ``signoff sim signoff/veecap.toml powerup_ones --corner tt -j 1`` on
       commit f3fa038, the design of commit 35725c0
     - runs/powerup_ones.txt
   * - Held edge
     - ``make held_edge`` on commit 4b8dbcf, the design of commit 35725c0
     - runs/held_edge.txt
   * - Held read
     - ``make held_read`` on commit f3fa038, the design of commit 35725c0
     - runs/held_read.txt
   * - Write polarities
     - The write bench with both polarities at sf_cold and ff_cold, on
       commit ebc457d, before the CI run took them at every corner
     - runs/write_polarities.txt

The plots are drawn by doc/plots.py (``make plots``) from the records of the
supply sweeps and of the model's curves.
