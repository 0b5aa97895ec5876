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
15. Each finding is listed below with the test or run that covers it. A run
named here is committed under ``runs/`` with the command that made it.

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
       edges. The invariants bench started with the control all one is
       pending, since the d_cosim shim starts every flop at zero.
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
     - Pending: crossing runs before the corners are closed.
   * - 13
     - serious
     - START may reach the decoder before the row address in the routed
       control, so the previous row's wordline opens for 0.2 ns.
     - A kit delay cell holds START back in the routed control, kept
       through the flow's buffer removal. The decoder is enabled only after
       the precharge is off, which adds the timing block's own delay.
     - flow bench, ``start_lead_ns`` (START's earliest arrival less the
       latest address and data arrival, worst of the slow and fast
       corners), held by the project's row ``flow_start_order``.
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
