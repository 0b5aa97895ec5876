# veecap

Veecap is a 64-word by 4-bit single-port SRAM macro for IHP SG13G2, built for the packet buffer of a satellite telemetry radio. Each 6T bit cell carries a MIM coupling capacitor between its storage nodes, placed over the cell, so that a particle strike on one node drags the other with it and the critical charge rises above 12 fC. The periphery is self-timed from a replica bitline, and the MODE pin chooses fast or margin timing. The macro runs on sg13_lv devices from 1.08 to 1.32 V and from -40 to 125 C.

## 1. Block diagram

The blocks and the nets between them are shown below.

```
 CE CSB WEB OEB MODE A[5:0] D[3:0]
   |  pin buffers (kit)
   v
 +-------------------+  START  +--------------------------+
 | veecap_ctrl (SV)  |-------->| timing: replica trip,    |
 | request register, |<--------| WLE, fast/margin taps,   |
 | input registers   |  DONE   | write taps, event order  |
 +-------------------+         +--------------------------+
   | RA[3:0] CA[1:0] WD[3:0] WE OE  | PCHB WLE WEN SAE LOAD
   v                                v
 +--------+  WL[15:0]  +-----------------------------------+
 | rowdec |----------->| array 16 x 16 + replica column    |
 | + RWL  |----------->| (bitcell: 6T + cap_cmim), drawn   |
 +--------+            +-----------------------------------+
 +--------+  SEL[3:0]      | BL/BLB (4 columns a bit)
 | coldec |------------>  4 x column: precharge, 4:1 mux,
 +--------+               sense_amp, write_driver, out_latch --> Q[3:0]
```

Bit b of a word sits in columns 4b to 4b+3, and A[1:0] picks one of them, so adjacent cells of a row belong to different words. A[5:2] picks the row. A read ends when eight replica cells pull the replica bitline through its trip gate, which drops WLE at the row drivers and fires SAE. A CE edge that arrives while DONE is still high is held by the control and served when DONE falls.

The array with its replica column is drawn (layout/core.py, doc/layout.rst) and is 66.8 by 82.1 um, 5484 um2, or 21.4 um2 a bit without periphery. The kit's own 64 x 64 macro spends about 12.3 um2 a bit with its periphery. The MIM over each cell sets the pitch of 3.8 by 5.0 um.

![array](doc/array.png)

## 2. Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the operation and the timing of the macro in each mode, and every figure below by corner, each with its source and the run that made it.

The figures below come from `bash .ci/run` on a clean clone of commit b4e6a5f (2026-12-24), kept whole in runs/ci_run.log, with every figure by corner in runs/ci_figures.txt and the cost by bench in runs/ci_time.txt. It took 1 h 30 min on 8 cores (555.6 core-minutes) and ended SIGNOFF PASS for the drawn array and SIGNOFF OPEN for the macro, exit status 0. Every row was met at every corner it names but the read energy, which is listed, and the four planted faults were caught. Its clone had no locked limits beside it, so it compared no lock; `signoff run CONFIG --only lock` on a clone beside them passed for both configurations. Commit b4e6a5f has the circuits of the CI run of commit 91897ca, which the datasheet cites, and every figure of the two runs is the same to the last digit.

The array is drawn and extracted, so every whole-macro bench runs the extracted array with the schematic periphery (xschem leaves and hand-written SPICE above them), and the critical charge and read SNM run on the extracted bit cell (the schematic cell's lowest SNM, 176.21 mV, is in runs/snm_schematic.txt). The access, write, energy and model benches run the routed control as kit transistors, with its flops and latches held at zero through the supply ramp. The invariants and checkerboard benches run it through d_cosim with the delay of the routed control's CE to START at ss_hot, at reltol 2e-3 and a charge tolerance of 3e-14 C (runs/functional_tolerance.txt).

The control clocks its address, mode and write enable registers through clock gates that pass selected edges only, and its data registers through one that passes write edges only. Its clock root is CE's pin buffer, and the flow buffers no port. A deselected cycle between two deselected cycles, with every address and data pin toggling, costs 0.25 pJ, against 1.69 pJ with every register clocked at every edge (runs/energy_idle_tt.txt). The first deselected cycle after an access costs more, because its edge clears the registers to zero and the decoders follow them. So does one in which CSB falls for the next access, since the fall switches CSB's pin buffer, the CSB latch and the enable latches of the selected-edge clock gates (and of the write gate before a write), and lets go of the clear. Neither was measured on this design. A CE edge anywhere in the DONE-high window is held and served (runs/held_edge.txt).

The rows of the specification stand as follows. A source of extracted array means the extracted array with the schematic periphery, which `signoff` reports as met on the schematic, since part of the circuit is not drawn.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Invariants, both modes | 0 errors | 0 | every corner, 10 runs | extracted array | met |
| Checkerboard, fast mode | 0 errors, 256 bits | 0 errors, 256 bits | every corner | extracted array | met |
| Checkerboard, margin mode | 0 errors, 256 bits | 0 errors, 256 bits | tt | extracted array | met |
| Read access, fast | 4 ns | 3.226 ns | ss_hot | extracted array | met |
| Read access, margin | 8 ns | 4.073 ns | ss_hot | extracted array | met |
| Bitline split, fast | 100 mV | 263.3 mV | sf_cold, word 0x3F | extracted array | met |
| Bitline split, margin | 200 mV | 792.2 mV | sf_cold, word 0x3F | extracted array | met |
| Write margin, fast, 1.08 V, -40 C, both polarities | 0 ps | 868.4 ps | ff_cold | extracted array | met |
| Critical charge | 12 fC | 23.76 fC | fs_hot | extracted cell | met |
| Read SNM, lowest of 50 samples, 1.08 V, 125 C | 80 mV | 172.98 mV | fs_hot, sample 24 | extracted cell | met |
| Read energy, fast, tt | 2 pJ | 2.598 pJ | tt | extracted array | open |
| Model against transistors, fast access | 15% | 5.83% | ss_hot (3.47 to 5.83% over the five corners) | model against extracted array | met |
| Logic bench failures | 0 | 0 | | RTL, Icarus | met |
| Unknown outputs after reset | 0 | 0 | | RTL, Icarus | met |
| Setup slack, slow and fast, 5% derate | 0 ns | 0.048 ns | | routed control, OpenROAD | met |
| Hold slack, slow and fast, 5% derate | 0 ns | 0.121 ns | | routed control, OpenROAD | met |
| Routing and antenna violations | 0 | 0 | | routed control, OpenROAD | met |
| Standby leakage, ff, 1.32 V, 125 C (stretch) | 5 uA | 2.386 uA | ff_cold at 125 C | extracted array | met |
| Critical charge (stretch) | 20 fC | 23.76 fC | fs_hot | extracted cell | met |

The bitline split is that of the access bench's read of word 0x3F, whose row holds 0 in its other words, so that every neighbouring column discharges its BL. The drawn array runs the BLB lines of each mirrored pair of columns side by side. Where a selected column reads 0, so that its BLB is the reference, and its mirror column holds 1, as in a physical checkerboard, the mirror's falling BLB pulls the reference down through that coupling and lowers the split. The checkerboard bench reads its 32 words of 0 in that case without error but does not measure the split, and no bench does (datasheet, section 4.2).

The project's own rows, from the same run, are given below.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Read current of one cell, drawn array | 15 uA or more | 37.21 uA | ss_hot | extracted array |
| DONE low before the next CE edge, both modes | 1 ns or more | 1.936 ns | ss_hot, fast | extracted array |
| DONE low before the next CE edge, longest write | 1 ns or more | 1.883 ns | ss_hot at 1.08 V, -40 C | extracted array |
| Sense amplifier offset, 20 samples | within 100 mV | -28.11 mV | ss_hot | schematic |
| Sense amplifier offset sigma, 20 samples | 15 mV or less | 12.33 mV | ss_hot | schematic |
| Write flip of a cell, 10 samples | 1500 ps or less | 1158.2 ps | sf_cold | extracted cell, schematic column |
| START after address and data | 0 ns or more | 0.005 ns | | routed control, OpenROAD |
| Sense offset, mean and six sigma | 100 mV or less | 84.06 mV | fs_hot (57.91 to 84.06 mV over the five corners) | model from schematic sense amplifiers |

The benches also print the figures that the design review asks for. The ones below come from the same run.

| Figure | Value | Where |
|---|---|---|
| CE to START, START to wordline, wordline to SAE, SAE to Q | 0.949, 1.139, 0.389, 0.748 ns | ss_hot, fast |
| Same stages, budget of the plan at ss_hot | 1.2, 0.9, 0.4, 0.75 ns | |
| Wordline to replica wordline skew | -9.8 to -1.8 ps | every corner |
| DONE's return after CE | 3.12 to 10.07 ns | ff_cold fast to ss_hot margin |
| Bitline swing at the read wordline fall | 332.3 mV | tt |
| Energy of a deselected cycle between deselected cycles, every pin toggling | 0.248 pJ | tt |
| Write wordline pulse, fast, 1.08 V, -40 C | 1636 to 3152 ps | ff_cold to ss_hot |
| Write flip, 1 over 0 and 0 over 1, wordline 50% to both nodes within 10% | 726 to 1300 ps | ff_cold to ss_hot at -40 C |
| Precharge on after write driver off | 662 ps or more | ff_cold, -40 C, 1.08 V |

The START to wordline stage is 1.139 ns at ss_hot against the plan's 0.9 ns, because the smaller WLE and row driver devices and the slower wordline rise that cut the read energy slow it, while CE to START is 0.949 ns against 1.2 ns. The whole access keeps 0.77 ns of the 4 ns limit.

Records that are not part of CI are kept under `runs/`, each with the command that made it. On the final design (commits 35725c0 to 4b8dbcf, the same circuits): the held read right after a write in the same column (runs/held_read.txt, `make held_read`), served at ss_hot and sf_cold; the read edge moved across DONE's rise (runs/held_edge.txt, `make held_edge`); the all-one power-up of the routed control (runs/powerup_ones.txt), no error; and the read energy split by block (runs/energy_read_attempts.txt, attempt 6), with the control split cell by cell on the same control in runs/energy_control_r2_tt.txt. The write of both polarities is in runs/write_polarities.txt and the d_cosim messages in runs/cosim_warnings_tt.txt. The crossings of the ranges (runs/crossings.txt), the inverse and walking patterns (runs/patterns_tt.txt) and the energy split of runs/energy_blocks_tt.txt are records of earlier designs and were not rerun on this one.

The open items, each with its reason, are listed in `signoff/pending` and printed by CI: the read energy (2.60 pJ against 2 pJ, six recorded attempts, the last with the control, the timing block and row decoder, and the bit slices each cut to its load once more) and the CI cost (555.6 core-minutes in the run of b4e6a5f against 200, below the 582.9 that the recorded commit eceada9 took on the same machine, five recorded attempts, runs/ci_time.txt). The model is described in section 7 of the datasheet.

## 3. Building and testing

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, xschem, KLayout with its Python module (`PYTHON_EXE`), Magic, netgen, OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with numpy, scipy and pytest (and matplotlib for `make plots`), and `signoff`, the project's sign-off command. `make all` builds the leaf netlists, the drawn cells, the control's d_cosim library, the routed control and its transistor netlist, and the bench stimulus. The test command is:

```
make check
```

It runs the pytest suite, then `signoff run signoff/array.toml` (DRC, LVS, extraction and the read current of the drawn array) and `signoff run signoff/veecap.toml` (every row of the specification), and prints `signoff/pending`. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. `bash .ci/run` installs the packages and runs the same command.

The inverse and walking patterns, the all-one power-up of the routed control and the held read are benches with no row, so `signoff run` leaves them out. `make -j2 patterns` runs the two pattern benches at tt, one core each, and records them in runs/patterns_tt.txt. The power-up run is recorded in runs/powerup_ones.txt. `make held_read` and `make held_edge` run a write followed by a read of another row in the same column at ss_hot and sf_cold, with the read's CE edge inside the write's DONE-high window or moved across DONE's rise, and write runs/held_read.txt and runs/held_edge.txt. Each first finds DONE's rise at the corner, so it places the edges on any design.

The folders of the project are listed below.

| Path | Contents |
|---|---|
| xschem/ | leaf cells, netlisted into build/xschem |
| spice/ | array, column, rowdec, timing, core and macro subcircuits |
| layout/ | the drawn bit cell, replica cell and array, and the array picture |
| rtl/, tb/ | access control, its d_cosim wrapper and its Icarus benches |
| flow/ | the control through the stock OpenROAD flow, and its transistor netlist |
| benches/ | ngspice decks run by signoff |
| veecap/ | measurement scripts and bench stimulus |
| tests/ | pytest cases, and the planted faults |
| runs/ | recorded runs, each with the command that made it |
| doc/ | datasheet and its plots, layout, design review and design failures |
