# veecap

Veecap is a 64-word by 4-bit single-port SRAM macro for IHP SG13G2, built for the packet buffer of a satellite telemetry radio. Each 6T bit cell carries a MIM coupling capacitor between its storage nodes, placed over the cell, so that a particle strike on one node drags the other with it and the critical charge rises above 12 fC. The periphery is self-timed from a replica bitline, and the MODE pin chooses fast or margin timing. The macro runs on sg13_lv devices from 1.08 to 1.32 V and from -40 to 125 C.

## 1. Block diagram

```
 CE CSB WEB MODE A[5:0] D[3:0]         OEB
   |  pin buffers (kit)                 |
   v                                    |
 +-------------------+  START  +--------------------------+
 | veecap_ctrl (SV)  |-------->| timing: replica trip,    |
 | input registers,  |<--------| fast/margin taps, write  |
 | cycle start, OE   |  DONE   | taps, event order        |
 +-------------------+         +--------------------------+
   | RA[3:0] CA[1:0] WD[3:0] WE     | PCHB EN WEN SAE LOAD
   v                                v
 +--------+  WL[15:0]  +-----------------------------------+
 | rowdec |----------->| array 16 x 16 + replica column    |
 | + RWL  |----------->| (bitcell: 6T + cap_cmim)          |
 +--------+            +-----------------------------------+
 +--------+  SEL[3:0]      | BL/BLB (4 columns a bit)
 | coldec |------------>  4 x column: precharge, 4:1 mux,
 +--------+               sense_amp, write_driver, out_latch --> Q[3:0]
```

Bit b of a word sits in columns 4b to 4b+3, and A[1:0] picks one of them, so adjacent cells of a row belong to different words. A[5:2] picks the row.

## 2. Results

The figures below come from the last `bash .ci/run` on a clean clone of commit 30171ab (2026-12-22), which is the design of this commit. That run ended SIGNOFF FAIL, only on the seven rows whose sf_cold runs stop in the supply ramp, which were not yet in `signoff/pending` at that commit. They are listed now, so the same run of this commit is expected to end SIGNOFF OPEN. It took 67 minutes on 8 cores (393 core-minutes). No layout is drawn yet, so every transistor figure comes from the schematic netlists (xschem leaves with estimated wire loads, hand-written SPICE above them), and the access control runs through d_cosim with a 0.8 ns output delay.

The specification rows stand as follows.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Invariants, both modes | 0 errors | 0 | every corner, 10 runs | schematic | met |
| Checkerboard, fast mode | 0 errors, 256 bits | 0 errors, 256 bits | tt, ss_hot, ff_cold, fs_hot (sf_cold stops in the ramp) | schematic | open at sf_cold |
| Checkerboard, margin mode | 0 errors, 256 bits | 0 errors, 256 bits | tt | schematic | met |
| Read access, fast | 4 ns | 3.883 ns | ss_hot (sf_cold stops in the ramp) | schematic | open at sf_cold |
| Read access, margin | 8 ns | 4.336 ns | ss_hot (sf_cold stops in the ramp) | schematic | open at sf_cold |
| Bitline split, fast | 100 mV | 577 mV | ss_hot (sf_cold stops in the ramp) | schematic | open at sf_cold |
| Bitline split, margin | 200 mV | 820 mV | ss_hot (sf_cold stops in the ramp) | schematic | open at sf_cold |
| Write margin, fast, 1.08 V, -40 C | 0 ps | 1122 ps | ff (sf_cold stops in the ramp) | schematic | open at sf_cold |
| Critical charge | 12 fC | 18.90 fC | fs_hot | schematic | met |
| Read SNM, lowest of 50 samples, 1.08 V, 125 C | 80 mV | 176.2 mV | fs_hot, sample 31 | schematic | met |
| Read energy, fast, tt | 2 pJ | 2.564 pJ | tt | schematic | open |
| Model against transistors | 15% | none | | model (not built) | open |
| Logic bench failures | 0 | 0 | | RTL, Icarus | met |
| Unknown outputs after reset | 0 | 0 | | RTL, Icarus | met |
| Setup slack, slow and fast, 5% derate | 0 ns | 0.568 ns | | routed control, OpenROAD | met |
| Hold slack, slow and fast, 5% derate | 0 ns | 0.204 ns | | routed control, OpenROAD | met |
| Routing and antenna violations | 0 | 0 | | routed control, OpenROAD | met |
| START after address and data (project row) | 0 ns | 0.165 ns | | routed control, OpenROAD | met |
| Standby leakage, ff, 1.32 V, 125 C (stretch) | 5 uA | 2.39 uA | ff_cold at 125 C | schematic | met |
| Critical charge (stretch) | 20 fC | 18.90 fC | fs_hot | schematic | missed |

The whole-macro benches also print the figures that the design review asks for. The ones below come from the same run.

| Figure | Value | Where |
|---|---|---|
| Highest Q with OEB high, from VDD = 0.3 V on | 33.8 mV | sf_cold |
| Wordline to replica wordline skew | 3.7 to 6.1 ps | every corner run |
| CE to START, START to wordline, wordline to SAE, SAE to Q | 1.00, 1.15, 0.65, 1.09 ns | ss_hot, fast |
| Read wordline pulse | 0.53 to 1.79 ns | ff_cold fast to ss_hot margin |
| Write wordline pulse | 1.18 to 5.28 ns | ff_cold fast to ss_hot margin |
| Write flip, wordline 50% to both nodes within 10% | 616 to 1205 ps | ff to ss at -40 C |
| Precharge on after write driver off | 1392 ps or more | -40 C, 1.08 V |
| Bitline swing at the read wordline fall | 1053 mV | tt |
| Critical charge, node holding 1 and node holding 0 | 18.9 and 38.5 fC | fs_hot |
| Lowest voltage of the unstruck node, strike on a node holding 1 | -0.83 V | sf_cold |

Records that are not part of CI are kept under `runs/`, each with the command that made it. Among them are the Cm sweep at fs_hot (18.9 fC at the 2.3 um MIM), 300 SNM samples at fs_hot (mean 193 mV, mean less 3.3 sigma 164 mV), and the cost of the whole-macro benches. That cost is about 390 core-minutes for a whole run, or 50 to 60 minutes on 8 cores by estimate, and each checkerboard run took over 45 minutes of one core in the last CI run. The 30-minute aim is missed, and the checkerboard is most of it.

Open items, each with its reason, are listed in `signoff/pending` and printed by CI. In short, these are the read energy (2.56 pJ against 2 pJ), the sf_cold runs of the access, write and checkerboard benches, which stop in the supply ramp, the Python model, the drawn array, three planted faults, the pattern target and the datasheet.

## 3. Building and testing

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, xschem, OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command. `make all` builds the leaf netlists, the control's d_cosim library and the bench stimulus. The test command is:

```
make check
```

It runs the pytest suite, then `signoff run signoff/veecap.toml` whole, and prints `signoff/pending`. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. `bash .ci/run` installs the packages and runs the same command.

| Path | Contents |
|---|---|
| xschem/ | leaf cells, netlisted into build/xschem |
| spice/ | array, column, rowdec, timing, core and macro subcircuits |
| rtl/, tb/ | access control, its d_cosim wrapper and its Icarus benches |
| benches/ | ngspice decks run by signoff |
| veecap/ | measurement scripts and bench stimulus |
| flow/ | the control through the stock OpenROAD flow |
| runs/ | recorded runs, each with the command that made it |
| doc/ | design review and design failures |
