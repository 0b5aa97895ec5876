.. ==============================================================================
..  failures.rst   design failures met and their fixes
.. ==============================================================================

Design failures
===============

Each failure met while the macro was built is listed here with its cause and
its fix.

1. Bit cell and array
---------------------

**Critical charge search never bracketed.** The qcrit bench saw every strike
as unflipped. The control language does not take ``<`` as a comparison inside
``let``, so the flip flag held the voltage difference itself. The bench uses
``lt`` and ``gt``.

**Read current overstated during sizing.** A sizing script took the figure
``TNOM = 27`` from the log as the read current. It now reads the named vector.

**Monostable cell reported a margin.** The first lobe split of the SNM script
gave a positive margin for a cell with one stable state. The lobes are now
split where the side of the square changes sign, so a monostable cell reports
zero or less, and a test covers it.

**Long pull-up slowed the write.** A pull-up of 0.25 um length made the
sf_cold flip slower (948 ps against 753 ps), because the node going high must
lift the coupling capacitor through the pull-up. The pull-up stays at minimum
length.

2. Column periphery
-------------------

**StrongARM offset of 34 mV.** With the data lines near VDD the input pair of
a single-tail StrongARM went into triode as soon as the latch conducted, so the
latch NMOS set the offset. A double-tail latch with a weak first tail and
3/0.4 um inputs brought the offset sigma to 12 mV, at the cost of sense time
(0.29 ns at ss_hot against 0.13 ns).

**Offset from the output latch.** The out_latch loaded OUT and OUTB unequally
with its stored state, which added 13 mV of systematic offset. The stacks were
reordered so that the devices gated by OUT and OUTB sit at VDD, and the
double-tail output inverters isolate the latch. The offset left is 0.02 mV.

**Slow output path.** The first output latch took 0.49 ns from LOAD to Q at
ss_hot, because one node rose only through its keeper. Complementary PMOS
stacks and a single NOR3 output (MB, OEN, OEB) bring it to 0.33 ns.

**Q above a tenth of VDD during the supply ramp.** With OEB high, Q sat at
13 to 14% of VDD below about 0.4 V in a 200 ns ramp (53 mV at tt). The OEB
clamp had been sized as if DC logic held at a low supply, but below about
0.4 V its few nanoamperes cannot follow the ramp, so Q followed the
capacitive divider formed by the drain of the 3 um NOR3 PMOS in the VDD
n-well and its load. The PMOS next to Q now has two fingers of 1 um, halving
its drain, and a 13 fF MIM capacitor ties Q to VSS. Q now peaks at 28 mV at tt
and 31 mV at ff_cold, and LOAD to Q rises from 178 to 213 ps.

**Push-pull write driver gave nothing.** Driving the high data line as well
left the sf_cold flip unchanged (1037 against 1039 ps), since the cell's own
pull-up sets the rising node. The driver pulls down only.

3. Decoder and timing
---------------------

**Operating point would not converge in the timing bench.** Gmin and source
stepping both failed on 270 undecided cell latches. The bench starts from
``.ic`` on every cell with START low, and its order check starts 1 ns before
the first CE edge.

**DONE still high at the next CE edge after a write at ss_hot.** The delayed
write stop fell only once its five-stage delay line had cleared. The delayed
taps are gated by a second trip inverter on RBL, so every stop falls as soon
as RBL recovers. Loading the first trip inverter with that gating slowed the
trip by 30 ps, so the gating has its own inverter.

**Replica wordline load drew 1 mA.** The matched load on RWL was 14 dummy bit
cells with their bitlines tied to VDD, so each conducted its read current
while RWL was up. A read then cost 3.7 pJ. The load is now 28 pass-gate-sized
gates with their channels at VSS, and the read costs 2.7 pJ.

**Write chain toggled in every read.** The eight loaded delay stages of the
write tap followed the replica trip in reads as well, for about 0.3 pJ. The
chain now starts only in a write, and the read costs 2.44 pJ. The 2 pJ limit
is still missed.

4. Access control and its benches
---------------------------------

**d_cosim vectors reversed.** In a trial deck the control saw CE as DONE. The
first node of a d_cosim vector is its most significant bit, so the macro lists
its vectors from the top bit down.

**One nanosecond too much from CE to START.** The adc_bridge delays its output
by 1 ns unless told otherwise. The pin bridge sets 10 ps.

**START delay cell removed by the flow.** The resizer took the kit delay cell
on START for a buffer and removed it, so START arrived with the address. The
cell is marked dont_touch before floorplanning.

**Pin bridges loaded each input with 1 pF.** The adc_bridge defaults to a
1 pF input load, which slowed every pin buffer and DONE. The bridge is given
a flop's 2 fF.

**Timestep too small on DONE during the supply ramp.** At tt the invariants
run stopped at 146 ns of the ramp, with ngspice naming the node DONE, which
fed the control's bridge straight from the timing block and rose slowly
through the bridge threshold. DONE now passes a kit buffer before its bridge,
as every pin does.

**Power grid failed on a small core.** The kit's power ring does not fit a
core under 100 um. The control's die is 140 um square with a 100 um core.

5. Simulation cost
------------------

**Whole-macro run timed out.** The first access run did not finish in 10
minutes, at about 20 ms a Newton iteration for some 2,500 PSP transistors.
With a 10 ps step bound and reltol of 1e-4 it took 70 time points a
nanosecond. The whole-macro benches now run at reltol 1e-3 and a charge
tolerance of 1e-13 C, with a 100 to 200 ps step bound, which halves the time
points again. Against the tighter setting the access time moved by 1.7%. The
cell benches keep reltol 1e-4.

**Timestep too small at sf_cold.** With the charge tolerance at 1e-13 C the
access and write runs stopped 1.9 ns after the first CE edge at sf_cold, with
a step of 1e-21 s. Tighter tolerances passed at twice the cost. A 1 TOhm shunt
from every node to ground (``rshunt``) lets the run through at the looser
tolerance, so the failure came from nodes that float between events. Against
a charge tolerance of 1e-14 C the sf_cold access time then reads 2.4% longer
and the split 5% larger.

**Timestep too small on the pin buffers in a 10 ns ramp.** The write runs at
ss and ff with -40 C stopped within their 10 ns supply ramp, at the CE and
OEB pin buffers that feed the control's bridges. With a 200 ns ramp the
sf_cold runs of the access, write and checkerboard benches stopped at
172.85 ns instead, at the RA0 buffer behind its dac bridge. The bridges,
which worked at fixed levels, were suspected first and now work on levels
scaled by the supply (each adc input is divided by V(VDD) ahead of
thresholds of 0.45 and 0.55, and each dac output of 0 to 1 is multiplied by
V(VDD)). The access run then passed, but the invariants run at sf_cold
stopped at 172.97 ns, at DONE. Every node written near the stop showed the
cause (runs/sf_cold_ramp_stop.txt). The bit cells have no mismatch in these
runs, so at sf_cold they stayed at their metastable point, half the supply,
through the slow ramp, and all 272 began to resolve at once near 0.93 V.
Every whole-macro bench now sets each cell and output latch by ``.ic``, to a
fixed scatter of states in the invariants bench, as mismatch would in
silicon.

**Timestep too small when the control's flops resolved together.** With the
kicked write driver (section 9) the write run at sf_cold stopped at 129.3 ns
of its 200 ns ramp, with ngspice naming the OEB pin buffer. Every node written
near the stop showed the cause. The routed control has no reset, 14 of its 15
flops take RESET_B from tie-high cells, and it has no mismatch in these runs.
From the start of the ramp the Q of each flop and each tie-high output
therefore sat near half the supply, and most of the control's outputs at a
tenth to a third of it. Near 0.69 V at sf_cold the 14 tie-high cells turned on
together and all the flops began to resolve at once. The design without the
kick met the same event and got through it on a different step sequence. The
benches on the routed control in transistors (access, write, energy and the
model bench's access deck) now hold each flop's slave latch at zero through
the ramp, the state that the d_cosim control starts from, as the all-one
power-up bench holds them at one. Without the kick this moves no figure by
more than 0.6 ps. The switches are generated from the control's netlist, so
they name every flop (runs/write_flip_ss_cold.txt).

**Full-supply operating point dearer than a ramp.** Started at full supply
from cells set by ``.ic``, the whole macro's operating point failed dynamic
gmin stepping and spent over 10 minutes in true gmin stepping. Source
stepping alone converged, but took about 90 s of CPU, more than the 200 ns
ramp it was meant to save. The benches other than the invariants therefore
start at 0 V with every cell and output latch set by ``.ic`` and bring the
supply up, and the cells keep their content through it. The benches that run
the routed control in transistors (access, write, energy) ramp in 200 ns,
since a 10 ns ramp stopped in one of the control's flops (xctrl._00_); the
checkerboard, on the d_cosim control, ramps in 10 ns.

**Charge tolerance above every node's error.** The charge tolerance of
1e-13 C chosen for cost (above) later set the floor of the truncation-error
tolerance above the error of every node, so the step grew to its 1 ns bound
whatever switched. A read wordline of 400 ps got two time points, and the
split at sf_cold read 92 mV in one run and 218 mV in another against 254 mV
with a 20 ps bound. On an earlier netlist the access time at ss_hot read
0.69 ns short of a 20 ps bound (runs/access_timestep_ss_hot.txt). Runs at
ss_hot and ff_cold stopped with "timestep too small" on pin buffers. With
ngspice's own 1e-14 C both of those runs pass, and the sf_cold access agrees
with the 20 ps reference within 1.5% for access time and 1% for split, at
about 1.4 times the time points (runs/step_control.txt).

**KLU accepted a wrong solution.** Factoring with KLU cut the extracted
write run from 163 s to 103 s, but the access bench at ff_cold then read
0xF for 0x5 although the bitline split was right, and four runs stopped with
"timestep too small". The same decks with Sparse 1.3 read right and ran
through (runs/klu_solver.txt). Both configurations factor with Sparse; the
cause inside KLU was not established.

6. Whole-macro measurements
---------------------------

**Long write wordline counted as a select error.** At ss_hot the fast write
wordline (3.2 ns) was still up at the falling CE edge, and the measurement
looked for its fall only in the first half of the cycle. A wordline must now
fall before the next CE edge, which is the real requirement, and a test
covers a 5.3 ns write wordline.

**Offset sigma of 15.1 mV after the latch was shrunk.** Halving the
sense amplifier's coupling pair MI1/MI2 to 1u, for a shorter read wordline,
raised the offset sigma at ss_hot to 15.14 mV over 20 fixed-seed samples,
over the 15 mV of the plan. Doubling the input pair's area gave only
14.87 mV; MI1/MI2 at 2u again give 11.25 mV (runs/sa_offset_sigma_ss_hot.txt).

7. Timing and control after the revised plan
--------------------------------------------

**Timing bench stopped on a stale initial condition.** After the timing
block was redrawn, an ``.ic`` line of its bench no longer matched the block,
and ngspice stopped on it before the run. The line was rewritten for the
new block.

**Slow read wordline stopped the run.** Ending the read wordline through
WLE at the row drivers first gave a wordline pulse of about 400 ps with a
slow fall, and the run stopped in it. The load on WLE was cut and the NOR
that drives it skewed for a fast fall.

**DONE modelled as a data path in the flow.** With DONE as data, the
acknowledge flops showed a hold slack of -5.77 ns that does not exist, and
clock tree synthesis stopped on a dont_touch net. DONE is now a clock in the
constraints, with its measured arrival, and clock tree synthesis runs on CE
only.

**Stale control netlist behind a pipe.** A build piped into ``tail`` took
tail's exit status, so a failed flow went unseen and a bench ran the
previous control netlist. Builds are run without a pipe.

8. Drawn core
-------------

**Bitline load of 26.4 fF.** The first bit cell ran its VSS line too close
beside BL, and the extracted bitline load was 26.4 fF. The line was narrowed
and kept 0.4 um off, for 22 fF.

**Replica wordline coupled into the replica bitline.** RWL ran next to RBL
over the replica column, and moved RBL at every read. It was moved 0.9 um
away.

**Layout script wrote the array into every file.** The script wrote the
whole top cell into the bit cell and replica cell files as well, so their
checks ran on the array. Each file now holds its own cell only.

9. Crossings of the ranges
--------------------------

**Offset sigma of 16.6 mV at ff, 1.08 V, 125 C.** At this crossing the
sense amplifier's offset sigma over 20 samples is over the plan's 15 mV,
which holds at ss_hot. Wider coupling or input pairs moved it by 2% at most.
Rerunning the samples with the draws of one device group at a time showed
the second stage's pull-ups MP1/MP2, at 1.5u/0.13u, as the largest term and
the output latch's load as none. MP1/MP2 at 2u/0.2u bring it to 14.25 mV,
with 10.23 mV at ss_hot (runs/sa_offset_ff_hot_low.txt).

**Cell flip over the project's 1500 ps at ss and -40 C.** The bound of the
write_flip_mismatch row was set from the sf_cold write wordline, and the
flip at ss_cold reached 1616 ps. The flip is set by the cell's pass gate
against its pull-up and then by the rising node's pull-up, both loaded by
the coupling capacitor. Holding the high data line at VDD gained 8 to 18 ps.
The write driver now kicks its low data line below ground once the line is
down, which brings the flip to 1283 to 1360 ps at ss_cold and 1294 to
1355 ps at ss_cap_bcs over 5 samples in the column bench. A first sizing
opened the footer before the bitline was down, so the data line floated and
the cell charged it back up and stalled the write. The enable devices are
3 um, since with 4 um the precharge after a write was 7 to 9 ps slower. In
the whole macro the kick first stopped the write run at sf_cold in its
supply ramp, through the control's flops resolving together (section 5),
not through the driver. With the flops held through the ramp, the write
runs at the five corners, the access runs at tt and sf_cold in both modes
and the energy run at tt ran through with their rows met, the read energy
apart, which stays open. The write margin at 1.08 V and -40 C grew by 22 to
199 ps (runs/write_flip_ss_cold.txt).


10. Model and pattern records
-----------------------------

**Failure probabilities floored and a split above the supply.** The first
model bench printed every failure probability as 1e-308, because the Gaussian
tails underflowed, and a margin split of 1039 mV at 1.2 V, because the linear
bitline fall was not bounded. The model now works in log10 of each tail, and
the split is capped at the supply (runs/model_bench_tt.txt).

**Model flip and offset decks off the altered supply.** The model bench's
flip deck stepped only its supply source between 1.08, 1.2 and 1.32 V, while
its wordline and WEN inputs, its column select and the cells' bitlines stayed
at the corner's supply, so two of its three flip figures came from a pass
gate driven off the supply. The offset deck did the same with SAE and OE.
Every such input now follows the supply through a behavioural source or a
zero-volt source to VDD, and each bitline is precharged to the supply by a
switch before the write, so each sample keeps its draw at all three supplies.

**Model periphery deck without a starting state.** With the sense
amplifier's latch pull-ups at 2u/0.2u, the model bench's periphery deck
failed its operating point at sf_cold in the margin-mode trip run (gmin and
source stepping failed), so model_access had no value there. The deck's four
output latches had no defined state. They now start from .ic at 0, as the
output deck's latches do, and the same deck ran through with its other
figures unchanged.

**Model bench on two cores.** The first model bench ran the whole-macro
access deck beside its block decks, so one sign-off worker took two cores.
The decks now run one after another.

**Integration settings that read the access long.** Trapezoidal integration
with KLU halved the whole-macro cost but read the ss_hot access 7% long
against a tight reference and stopped the margin-mode access run at ss_hot
with "timestep too small" (runs/integration_reference.txt). The options stay
at gear and Sparse 1.3, which read the access 2.8% long.

**Pattern target check.** The first ``make patterns`` exited 1 after both
benches had passed, because its check looked for one figure a line while
``signoff sim`` prints a run's figures on one line. The check now matches
that line (runs/patterns_tt.txt).

11. Held reads and bench repairs
--------------------------------

**Pin bridge load that was never applied.** The pin bridge was given
``input_load=2f`` against a 1 pF default load (section 4). The adc_bridge of
ngspice has no input load parameter, so every d_cosim run logged
"MIF: unrecognized parameter (input_load) - ignored" and no load was ever
set. The bridge's inputs are driven by the sources that scale each pin
buffer's output by the supply, so none is wanted. The parameter and its
comment are removed, and a d_cosim run of the invariants bench at tt logs no
unrecognized parameter (runs/cosim_warnings_tt.txt).

**CE edge lost around DONE's rise.** A write of 0x0 into word 0x00 followed
by a read of word 0x04 (row 1, the same column) loses the read with no trace
when the read's CE edge reaches the pin from before DONE's rise in the write
to 210 to 232 ps after it at ss_hot, and to 127 to 157 ps after it at
sf_cold: START never rises again, no wordline rises and Q keeps its old word
(runs/held_edge.txt, extracted array, schematic periphery, routed control in
transistors). Edges 1.04 and 1.82 ns before DONE's rise at ss_hot were lost
too (runs/held_edge_early_ss_hot.txt), so the window opens inside the write's
own cycle. The control sets request to the complement of
acknowledge on an edge that finds DONE low, and acknowledge takes the
pending request only at DONE's rise, so an edge that reaches the request
flop before acknowledge has changed leaves request as it was, and DONE's
rise then acknowledges both cycles at once. The window is still open. Its
fix lies in the control's request logic, and make held_edge repeats the
record on any design.

**Write end shortened by a held edge.** In the same runs, an edge that
arrives while the write's DONE is high loads the input registers at once,
and DONE then falls about 1.38 ns after that edge at ss_hot (1.12 ns at
sf_cold) rather than 2.14 ns after its rise (1.69 ns at sf_cold). The held
read still found every bitline of the column above the supply when its
wordline rose, at 1103.8 mV at ss_hot (1.08 V) with the edge 232 ps after
DONE's rise, and read 0xF (runs/held_edge.txt, runs/held_read.txt), so no
read failed. The recovery of the written bitline asked about for a held read
is therefore not a failure on this design, but the end of a cycle follows
registers that the next edge may change.

12. Access control clocking
---------------------------

**Edge lost just after DONE rose.** A selected edge that reached the pin
54 to 72 ps after DONE rose was dropped on the routed control: request took
its next state from DONE and acknowledge, both in motion at that instant, and
kept its old value. Request now toggles on each selected edge and its next
state depends on neither while a cycle ends, so DONE clocks acknowledge long
before request can change. On the routed control with the extracted array
at ss_hot, a write of 0x0 into word 0x00 followed by a read of word 0x04
whose edge reaches the pin 72 ps after DONE rises now reads 0xF: the held
cycle's START rises 0.68 ns after DONE falls (one deck of that sequence,
not kept as a record).

**Output gates on the slowest path.** The first cut with clock-gated input
registers made their outputs known after reset by an AND with active on each
of the twelve nets. active then fanned out through a buffer tree and a gate
to every port, which was the slowest path of the flow, and the resizer took
the output buffers to sg13g2_buf_8. The registers are now cleared instead,
from active and a latch of CSB.

**Clear released with the clock.** Clearing the registers from active alone
released them at the first selected edge after a deselected one, just as
the gated clock arrived, a recovery failure. The clear now lets go while CE
is low, through a latch that follows CSB then.

**Clock tree on a clock of six pins.** Clock tree synthesis took the clock
gates for macros and delayed the flops on CE by four buffers to match them,
and without that balance it still built a root and two leaves, about 0.3 ns
at the slow corner on every path from CE. CE now drives one sg13g2_buf_4 of
the design's own, which clocks every pin, so the tool finds a single sink
and builds nothing.

**START ahead of the gated address.** The clock gate puts about 0.25 ns on
the address path at the slow corner, so START's earliest arrival came 0.10
to 0.16 ns before the latest address and data. A delay cell on active left
request's own path to START as early, and the resizer removed it as a
buffer that no constraint needs. START now passes a sg13g2_buf_1 and a
sg13g2_buf_2 after its gate, which the flow keeps as they are, the flow
buffers no output, and the registers must reach their ports within 1.0 ns
of CE at the slow corner, which the resizer meets with sg13g2_dfrbpq_2.

**Timestep too small in CSB's pin buffer.** With CE's pin buffer cut from
sg13g2_buf_4 to sg13g2_buf_2, the access run at ff_cold stopped at a CE
edge with too small a timestep, on the node between the two stages of CSB's
pin buffer in fast mode and on its output in margin mode. Buffering the
control's inputs again did not move it, and the same deck with CSB's pin
buffer at sg13g2_buf_2 stopped too. With CE's pin buffer back at
sg13g2_buf_4 the run completes. The cause inside the circuit is not found,
so CE's pin buffer stays at sg13g2_buf_4.

13. Read energy of the core
---------------------------

**Smaller trip gates lengthened the read wordline.** Cutting the trip gate's
PMOS from 12u to 6u, to take load off RBL, let RBL reach half the supply 8 ps
sooner, but the weaker gate raised rbl_stop later, and with the WLE NOR's
fast-read NMOS at 8u the read wordline grew from 251 to 267 ps at tt and an
unselected bitline swung 587 mV against 549 mV. The timing bench's deck at
tt, with the sizes edited in its run folder (schematic periphery, extracted
array), still drew less from the supply over the read, because the smaller
gates on WLE and rbl_stop saved more than the longer swing cost. The sizes
kept are the trip PMOS at 8u with its NMOS at 0.2u, which raises the trip
point, and a row driver whose wordline NMOS (3u) is wider than its PMOS
(2.5u), so the wordline starts to fall earlier on a rising WLB. The bitline
swing at tt is still 328 mV (energy bench), over the plan's 300 mV.

**A buffered trip was slower.** A 4u trip gate that drove only an inverter
and a driver into rbl_stop raised rbl_stop 216 ps after the wordline at tt
against 137 ps, and the read wordline grew to 345 ps (same deck). The small
gate's output had to reach the inverter's mid-supply threshold while its
PMOS stack had only a few hundred millivolts of overdrive, whereas the direct
drive needs rbl_stop only to pass the threshold of the WLE NOR's NMOS. The
trip gate drives rbl_stop directly.

**Lighter bitlines swung further, not cheaper.** Precharge devices of
0.3u/0.3u/0.2u in place of 0.6u/0.6u/0.4u, and a column mux PMOS of 0.6u in
place of 1u, took drain capacitance off every bitline, yet the bit slices
still drew 0.785 pJ a read and the swing at wordline fall rose from 328 to
379 mV (energy bench at tt, runs/energy_core_tt.txt). The charge that the
precharge returns is the cells' read current over the wordline pulse, so a
lighter bitline only swings further. The smaller devices are kept for the
0.037 pJ that they take off PCHB. The bitline energy can fall only with a
shorter read wordline or with fewer bitlines opened by each read.

**Checkerboard stopped in its short supply ramp.** With the clock-gated
control and the core sized to its loads, the checkerboard at tt stopped in
both modes at 4.94 ns of its 10 ns supply ramp with too small a timestep,
reported on CE's pin buffer (CI run of 945b656). At that instant DONE's
bridge input sat at 0.54 of the supply, inside the adc bridge's band of 0.45
to 0.55, while the supply passed 0.6 V. The same deck with the control of
2221754 ran through. The checkerboard and the pattern benches now ramp the
supply over 200 ns from cells set by .ic, as the invariants and transistor
benches do, and the tt runs of both modes pass the ramp.

**A smaller sense amplifier input pair raised the offset.** The first stage
discharges both D nodes fully in every read, and the input pair's drains and
channels are the larger part of that load. An input pair of 1u/0.3u in place
of 2u/0.3u took about 10 fJ off each sense amplifier's read at tt (deck of
the next note), but the offset sigma at ss_hot rose from 12.19 to 16.00 mV,
over the 15 mV row, because the narrower pair runs at a higher overdrive and
the first stage gives less gain over the mismatch of MI1/MI2. A second tail
of 1u in place of 2u alone gave 13.54 mV. Each figure comes from the 20
sample decks of the sa_offset bench at ss_hot, rerun with the sizes edited in
their cells (schematic). The input pair stays at 2u/0.3u, MI1/MI2 and the
latch pull-ups keep their sizes, and the second tail is 1.5u (12.33 mV from
the sa_offset bench itself).

**Stopping the first stage after the decision cost more than it saved.** Two
NMOS in series with the first tail, gated by OUT and OUTB, cut the first
stage once the latch had decided, so the D nodes were recharged only from
where they stopped. In a deck of the sense amplifier and output latch alone
at tt (schematic, driven as in the sa_offset bench), the reset charge fell
from 34 to 22 fJ a read, but the D node of the winning side stopped a few
hundred millivolts above ground, so its MI device stayed half on against the
latch pull-up until SAE fell, and the second stage drew 36 fJ against 29 fJ.
The amplifier took 73 fJ against 77 fJ and decided about 40 ps later. It was
not kept.

**Two-finger devices moved the mismatch draw.** Drawing MI1/MI2, MP1/MP2 and
the second tail with two fingers took about 4 fJ off each read, and the 20
samples of the sa_offset bench at ss_hot gave a sigma of 8.54 mV. Every
sample's value changed, sample 6 from -28.1 to +8.0 mV, although the kit's
mismatch terms depend on the total width and length only, so the figure
moved with the draw and not with the design. The devices keep one finger,
which keeps the offset figures comparable with earlier runs.

**The trip gate rose only once RBL was near ground.** In the timing bench's
deck at tt, run by hand with rbl_stop saved, RBL passed half the supply
79 ps after the read wordline and rbl_stop passed half the supply at 137 ps,
with RBL already at 0.13 V. The gate's two 8u PMOS in series drove about
40 fF, so its output waited for the full fall of its input. The not_fast
PMOS, whose gate is still through a read, is now 24u and the RBL PMOS 6u.
rbl_stop then rises at 128 ps, and the bitline swing at the wordline fall
went from 378 to 352 mV on the energy bench at tt. A wider NMOS in the WLE
NOR (11u against 8u), a row driver with a 1.6u WLE PMOS and a 3.5u wordline
NMOS, or a 4u wordline NMOS with a 2.2u PMOS each moved the swing by under
10 mV in the same deck, while adding load on rbl_stop or WLE.

**The timing bench took the write's trip for the read's.** Once the taps'
own trip was held low in fast reads, the timing bench's wl_to_trip_ns took
the first rise of rtrip_gate after the read's CE edge, which comes in the
write cycle, and printed 10.18 ns. The bench now takes a fast read's trip
on rbl_stop.

**Timestep too small in CSB's pin buffer, again.** On the core with the
faster trip gate and the held tap trip, the access run at ff_cold stopped in
fast mode at the CE edge of 230 ns with too small a timestep on CSB's pin
buffer output, while margin mode ran through. The same deck, run by hand,
ran through with the SAE wire at 9.1 fF in place of 9 fF, and with the
predecoder's address inverters at their former 1u/0.5u. The stop follows the
step sequence at that edge, not a size, and its cause inside the circuit is
still not found.

14. Read energy of the access control
-------------------------------------

**Smaller control cells pushed START past its budget.** With CE's own pin
buffer still in front of the control, the clock root at sg13g2_buf_2 and
every register at sg13g2_dfrbpq_1, the flow still closed
(setup slack 0.016 ns, START 0.005 ns after the address), but the access
bench at ss_hot measured CE to START at 1.172 ns and 1.225 ns at its slowest
access, over the 1.2 ns of the access budget. Split onto its own supply, the
control drew only 6 fJ less a read for the smaller registers, because their
energy lies in the wire that each output charges and in the clocking inside
the cell, which both sizes share. The registers stay as the resizer sizes
them, and the clock root stays at sg13g2_buf_4.

**One clock gate for the selected edges again put the address after START.**
Driving all eight registers that a selected edge loads from one
sg13g2_lgcp_1, to save the second gate's clocking and enable latch (about
35 fJ a read), left the row address 0.040 ns after START's earliest arrival
and 0.0075 ns over the registers' 1.0 ns budget at the slow corner. The
address and mode registers keep their two gates.

**Early read edges merged closer to DONE's rise.** With CE's separate pin
buffer removed, a read edge that reached the pin 184 ps before DONE rose at
ss_hot, or 160 ps before at sf_cold, was merged into the write and its read
lost (make held_edge), where the control behind the pin buffer had served
every edge from about 200 ps before DONE's rise. CE now reaches request
sooner against DONE. Every edge from 111 ps before DONE's rise at ss_hot,
and 122 ps at sf_cold, to about 300 ps after it was served, so the
DONE-high window keeps every edge as before. An edge before DONE's rise
comes within the cycle that it follows and is not served by design. With
the faster trip and the bit slices of the same energy attempt, DONE rises
later against CE, and the rerun of make held_edge on the final design
served every edge from 204 ps before DONE's rise at ss_hot and 222 ps at
sf_cold, the earliest edges that it places (runs/held_edge.txt).
