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

RESULTS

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
