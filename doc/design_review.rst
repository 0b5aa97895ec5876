.. ==============================================================================
..  design_review.rst   review findings of the veecap plan
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before any design work by reviewers who had only the
specification, the locked limits and the plan. They worked by reading and
arithmetic. A second review of the plan, also by reading, added cases 13 to
15. A review of the first whole macro, by reading and short runs, added cases
16 to 20, a review of the revised plan cases 21 to 25, a review of the macro
with its corners closed and its core drawn cases 26 to 32, and a review of the
documents case 33. Each finding is listed below with the test or run that
covers it. A run named here is committed under ``runs/`` with the command that
made it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - serious
     - At the end of a write at sf_cold the precharge came on about 0.4 ns
       before the wordline fell, disturbing the flip.
     - The timing block orders the end in transistors. The write driver
       stays on until the replica wordline is down, DONE waits for both, and
       the precharge returns only after the control clears START.
     - invariants bench, ``overlap_errors`` (wordline above 0.1 VDD or WEN
       above 0.1 VDD while PCHB is below 0.9 VDD). write bench,
       ``write_margin_ps`` taken to the earliest release event, and
       ``release_order_ps``.
   * - 2
     - serious
     - A replica wordline taken from the enable led the real wordline, so
       SAE could fire before the real wordline was up.
     - The replica wordline runs through a copy of the predecoder, row NAND
       and driver with a real row's load.
     - access bench, ``skew_ps`` at every corner.
   * - 3
     - serious
     - Pulses set through the bridges and d_cosim were about 3.5 ns long
       against 1.2 ns in silicon.
     - The timing block owns every pulse and order within an access. The
       control only raises START and hears DONE. Bridges follow {vdd}.
     - invariants and checkerboard benches print the wordline pulse width
       in reads and writes (``wl_read_max_ns``, ``wl_write_max_ns``).
       Comparison with the synthesized control is pending with the flow.
   * - 4
     - serious
     - During a supply ramp with OEB high the control read OEB as 0 and
       enabled Q.
     - out_latch gates Q with the buffered OEB pin in transistors.
     - invariants bench, ``q_oeb_max_mv`` and ``oeb_errors`` from VDD =
       0.3 V on, at every corner.
   * - 5
     - serious
     - A busy flop that powered up set blocked every later access.
     - No flop gates the start. START loads its idle value at each
       deselected CE edge and is cleared by DONE. The timing block holds no
       latch, since the replica bitline holds its state.
     - logic bench (tb/veecap_ctrl_tb.sv) forces START set and clear at
       power-up, and its planted self-holding START fault must fail it.
       reset test in Icarus counts unknown outputs after two deselected
       edges. The d_cosim shim starts every flop at zero, so the invariants
       sequence with the routed control's flops and latches all at one was
       run in transistors on commit f3fa038 (the design of commit 35725c0),
       with no error (runs/powerup_ones.txt).
   * - 6
     - serious
     - With 6 fF of Cm the capacitors supply about 10 fC, not 14 fC, at
       fs_hot with cap bcs.
     - Cm is sized from the qcrit bench at fs_hot.
     - qcrit bench, four cases and the unstruck node's lowest voltage. Cm
       sweep at fs_hot in runs/qcrit_cm_sweep_fs_hot.txt (18.9 fC at the
       2.3 um MIM).
   * - 7
     - serious
     - One wordline pulse for reads and writes either fails the write at
       sf_cold or wastes read energy.
     - A read wordline ends at SAE, a write wordline on its own write tap.
     - write bench at every corner, 1.08 V and -40 C. energy bench prints
       ``bitline_swing_mv`` at the wordline fall. The planted fault is
       pending.
   * - 8
     - serious
     - A 130 mV SNM mean leaves a 19 to 46% chance of a sample under 80 mV.
     - The mean is sized for mean less 3.3 sigma of 80 mV or more.
     - snm bench, 300 samples at fs_hot, recorded in runs/snm_fs_hot_300.txt
       (mean 193 mV, sigma 9 mV, mean less 3.3 sigma 164 mV).
   * - 9
     - serious
     - The whole CI run could exceed its time.
     - The whole-macro cycle cost is measured first, and the benches keep
       to short sequences.
     - runs/whole_macro_cost.txt: the cycle cost at tt and ss_hot, and an
       estimate of the whole run (about 390 core-minutes, 50 to 60 minutes on
       8 cores). The full ``signoff run -j 2`` was not timed and is pending.
   * - 10
     - minor
     - A measurement keyed on the first SAE would read a write's split.
     - The access bench measures only after the last read's CE edge.
     - tests/test_access.py, with a write's SAE ahead of the read's, and a
       Q bit that does not toggle.
   * - 11
     - minor
     - The access budget underrated the control's delay.
     - Stage one is 1.2 ns.
     - access bench, ``ce_to_start_ns``, ``wl_to_sae_ns`` and
       ``sae_to_q_ns``.
   * - 12
     - minor
     - No corner pairs slow NMOS with the smallest MIM.
     - The crossing runs include ss with cap bcs.
     - runs/crossings.txt, made with runs/crossings.toml: the cell benches
       and the access, column, sense amplifier and timing benches at ss
       cold, ff hot at 1.08 V, ss with cap bcs and ff with cap wcs. Two
       project bounds are missed there and listed in signoff/pending.
   * - 13
     - serious
     - START may reach the decoder before the row address in the routed
       control, so the previous row's wordline opens for 0.2 ns.
     - START leaves the routed control through one sg13g2_buf_1 that the
       flow keeps as it is. The decoder is enabled only after the precharge
       is off, which adds the timing block's own delay.
     - flow bench, ``start_lead_ns`` (START's earliest arrival less the
       latest address and data arrival, worst of the slow and fast
       corners), held by the project's row ``flow_start_order``. In the CI
       run of commit 91897ca START arrives 0.0052 ns after the latest
       address and data, with no violation.
   * - 14
     - serious
     - A wiring slip that reaches only half of the rows passes a
       checkerboard.
     - Every access of the invariants and checkerboard benches counts an
       error unless exactly the addressed wordline and column select rise.
     - ``select_errors`` in both benches, and tests/test_function.py.
       Inverse and walking patterns are pending.
   * - 15
     - serious
     - The START and DONE handshake was unspecified.
     - A rising START begins one access. DONE is a pulse at its end that
       clears START at once, and it falls before the next CE edge.
     - rtl/veecap_ctrl.sv and the timing block. invariants bench.
   * - 16
     - serious
     - Fast read access at ss_hot was met only on the control's d_cosim
       stand-in, which left out the START delay cell, the clock buffer and
       the control's wires.
     - The access, write and energy benches run the routed control in
       transistors (spice/veecap_gates.spice and the flow's netlist), with
       START's kept buffer, the clock root at the CE pin and wire loads on
       START, WE, the address and data buses and OE. LOAD opens two stages after
       SAE; the predecoders are static, so the row decode runs while the
       precharge releases; eight replica
       cells trip the read.
     - access bench at every corner and at the crossings, printing
       ``ce_to_start_ns``, ``start_to_wl_ns``, ``wl_to_sae_ns`` and
       ``sae_to_q_ns``; rows access_fast and access_margin;
       runs/crossings.txt.
   * - 17
     - serious
     - A CE edge that found DONE high was dropped without a trace.
     - The control holds a request made while DONE is high and serves it
       when DONE falls (request and acknowledge toggles). DONE is a clock in
       the flow's constraints with its measured arrival. Each mode's minimum
       cycle from DONE's return is for the datasheet, which is not written
       yet (signoff/pending).
     - rows done_return (access bench, both modes, every corner) and
       done_return_write (write bench, 1.08 V, -40 C, every corner); the
       logic bench's held-edge case; the invariants sequence changes MODE
       between cycles (veecap/patterns.py).
   * - 18
     - serious
     - Read energy 2.56 pJ against 2 pJ, with the control's energy not
       counted.
     - The read wordline ends from the replica trip through WLE at the row
       drivers; the write chain runs in writes only; the control's energy
       is counted from its transistor netlist.
     - energy bench with the routed control, printing
       ``bitline_swing_mv``; runs/energy_split_tt.txt and
       runs/energy_blocks_tt.txt (breakdown by supply and by block);
       row energy_read stays open with its three attempts in
       runs/energy_read_attempts.txt.
   * - 19
     - serious
     - CI took 393 core-minutes against 200.
     - Only the invariants bench ramps the supply slowly from a seeded
       scatter of cell states; the other benches start from cells set by
       ``.ic``. Mismatch rows run on short block benches.
     - runs/ci_time.txt, the timed run of ``bash .ci/run`` on a clean
       clone of eceada9 with the cost of each bench (461 core-minutes,
       1 h 15 min on 8 cores); the invariants and checkerboard run at looser
       tolerances (runs/functional_tolerance.txt). The timed CI run of
       commit 91897ca took 494.2 core-minutes, 1 h 19 min on 8 cores. The
       budget is still missed, and signoff/pending keeps the row ci_time
       with its figure.
   * - 20
     - serious
     - The sf_cold runs stopped in the supply ramp, so seven rows had no
       figure there.
     - The cause was that mismatch-free cells sat at their metastable
       point through a slow ramp and resolved at once; every whole-macro
       bench now sets its cells by ``.ic``. Later stops came from a charge
       tolerance that let the step grow to 1 ns through fast edges, and
       from KLU; both were removed. The routed control's flops, which have
       no reset, sat at mid-supply through the ramp at sf_cold and resolved
       at once; the access, write and energy benches hold them at zero
       until the ramp ends. The model bench's periphery deck starts its
       output latches from ``.ic``.
     - every row measured at sf_cold in the CI run;
       runs/sf_cold_ramp_stop.txt, runs/step_control.txt (the looser
       charge tolerance against a 20 ps reference),
       runs/klu_solver.txt and runs/write_flip_ss_cold.txt (the flops).
   * - 21
     - serious
     - The CI budget had no room for the model.
     - The model's runs are budgeted with it; mismatch samples are drawn in
       one process a statistic, and the row that its planted fault aims at
       (model_sense_offset) is held at tt alone.
     - model bench timed at every corner, runs/model_bench_tt.txt, and in
       the timed CI run of eceada9 (65 core-minutes for five corners,
       over the plan's 25). Shorter block decks took it to 6.1 core-minutes
       at tt (runs/model_bench_cost.txt) but stopped at sf_cold in the CI
       run of 656041d, and were reverted. The bench was written after the
       array was drawn, so it has no timing before extraction.
   * - 22
     - serious
     - A command bench's header loads no mismatch sections for a row
       without samples, so a model's samples could be identical.
     - The model bench writes its own mismatch decks, with each
       ``mos_<process>`` section swapped for its mismatch section and a seed
       of its own, and fails on identical samples.
     - tests/test_model.py (zero, negative and non-finite sigma, identical
       samples, the header swap); the SNM, offset and flip samples of
       runs/model_bench_tt.txt.
   * - 23
     - serious
     - A model bench could run an array without its loads.
     - The model bench lists every block its access deck reaches, includes
       its netlist first, and stops if a project SPICE file that it includes
       defines a listed cell.
     - ``model.transistor_access_ns`` against the access bench's
       ``access_ns`` at every corner, mode 0, runs/model_bench_tt.txt and
       runs/ci_figures.txt (equal to the printed digits in the CI run).
   * - 24
     - serious
     - The read wordline fell 0.3 ns after SAE, leaving about 1 V of swing
       on the row's bitlines.
     - The wordline falls from the replica trip through WLE at the row
       drivers, with the end order kept (wordline off, then precharge on).
     - energy bench, ``bitline_swing_mv`` at wordline fall; invariants
       bench, ``overlap_errors``.
   * - 25
     - serious
     - The access budget did not match the measured stages.
     - Stages re-based on the measured ones: 1.2, 0.9, 0.4 and 0.75 ns,
       3.55 ns in all at ss_hot.
     - access bench, one figure a stage; the model bench prints the same
       four stages from the model beside the transistor ones
       (runs/model_bench_tt.txt).
   * - 26
     - serious
     - Read energy at tt was 3.22 pJ against 2 pJ. The routed control
       clocked 15 flops through a tree of three sg13g2_buf_4 at every CE
       edge, the sense amplifiers discharged both tails fully, and the
       timing block charged its full-swing nets in every read.
     - The control clocks its address, mode and write enable registers
       through clock gates that pass selected edges only, and its data
       registers through one that passes write edges only, from one clock
       buffer and no tree. The sense amplifier's input pair, reset devices,
       second tail and output inverters, the trip gate, the WLE gate, the
       row drivers, the predecoder line stage, the precharge devices, the
       column mux PMOS and one PCHB driver are sized to their loads.
     - energy bench at tt, ``read_pj`` and ``idle_pj`` (a deselected cycle
       between deselected cycles, with every address and data pin
       toggling); the split by supply
       before and after in runs/energy_control_tt.txt and
       runs/energy_core_tt.txt; the attempts in
       runs/energy_read_attempts.txt. The sixth attempt cut each part to its
       load once more: the control (its clock root at the CE pin, no flow
       buffers, START through one sg13g2_buf_1), the timing block with the
       row decoder (the faster replica trip, the predecoder enable removed,
       a smaller wordline PMOS) and the bit slices (the sense amplifier's
       second stage, the output latch and the column decoder), in
       runs/energy_control_r2_tt.txt, runs/energy_timing_r2_tt.txt and
       runs/energy_slice_r2_tt.txt. The CI run of commit 91897ca gives
       ``read_pj`` 2.598 pJ and ``idle_pj`` 0.248 pJ, so the row is still
       missed and stays in signoff/pending with its best figure.
   * - 27
     - serious
     - The model's access figure cannot fail, because its stages are
       delays measured on the same netlist and added back.
     - Open. The model is to predict each stage from block parameters (a
       gate delay unit, each stage's effort, the extracted bitline and
       replica capacitance, the cell and replica currents), with no delay
       measured on the access path.
     - none yet; the model bench prints the share of its access taken from
       measured delays once the model is rebuilt.
   * - 28
     - serious
     - The failure probabilities are Gaussian tails far beyond the samples,
       with no cell current mismatch.
     - Open, with finding 27. Cell current is to be sampled with mismatch,
       and each failure given as a margin in sigma.
     - none yet.
   * - 29
     - minor
     - The write bench wrote one polarity in the macro.
     - Word 0x3F is written 0x5 and then 0xA, so two cells of the word flip
       each way in one write, and ``write_margin_ps`` is the worse of both.
     - write bench, ``flip_rise_ps`` and ``flip_fall_ps`` with their
       margins (runs/write_polarities.txt and the CI run). In the CI run of
       commit 91897ca the falling flip is the later at every corner, and the
       worst write margin is 868.4 ps (ff_cold).
   * - 30
     - minor
     - A read held while DONE is high right after a write in the same
       column was not run.
     - None needed. The held read found the bitlines back at or above the
       1.08 V supply when its wordline rose, and read the right word.
     - ``make held_read`` on commit f3fa038 (the design of commit 35725c0),
       at ss_hot and sf_cold with the read edge 1017 ps and 782 ps after
       DONE's rise. The bitlines were at 1092 mV or more when the wordline
       rose (runs/held_read.txt).
   * - 31
     - minor
     - The pin bridge was given a parameter that the adc_bridge does not
       have, with a comment claiming its effect.
     - The parameter and the comment are removed.
     - a d_cosim run log with no unrecognized parameter
       (runs/cosim_warnings_tt.txt).
   * - 32
     - serious
     - A CE edge just after DONE rises was lost with no trace.
     - Request toggles on every selected edge, and its next state rests
       neither on DONE nor on acknowledge while a cycle ends, so DONE loads
       acknowledge before an edge at the same instant can change request.
     - ``make held_edge`` on commit 4b8dbcf (the design of commit
       35725c0). The read edge was moved across DONE's rise in steps of
       50 ps or less, and no read was lost from 204.2 ps before to 332.6 ps
       after it at ss_hot, nor from 222.2 ps before to 298.7 ps after it at
       sf_cold (runs/held_edge.txt). The logic bench also places edges at
       and 50 ps after DONE's rise.
   * - 33
     - minor
     - The documented split held only for word 0x3F with neighbouring
       columns at 0, the deselected energy only between deselected cycles.
     - Both statements narrowed to their data.
     - None; no bench measures either other case.
