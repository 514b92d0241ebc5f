=====================================
bhiloop design review of the plan
=====================================

1. Findings
===========

The plan was reviewed before any circuit was drawn, by reading and by
arithmetic on the loop equations. Each finding below was worked as a concrete
failing case. The table gives the case, its severity, the fix and the bench
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 7.6 fF trim unit moves 0.475 mV per code, so the nearest codes leave
       0.475 mV and the 0.5 mV limit fails with any array error.
     - serious
     - Unit 3.8 fF (1.54 um square cap_cmim), 0.24 pF a side.
     - trim bench prints ``trim_step_mv`` (0.476 mV expected) beside
       ``offset_trimmed_mv`` at every corner and sample.
   * - R2
     - Cs2 right plates at VCM in phase 1 force the OTA2 summing node to
       0.6 V - VOCM, near 0 V.
     - serious
     - Cs2 right plates go to VOCM in phase 1, so the node balances at the
       reference's 0.3 V.
     - integrator and modulator benches print ``s1_cm_ph1_v``,
       ``s1_cm_ph2_v``, ``s2_cm_ph1_v`` and ``s2_cm_ph2_v`` at every corner.
   * - R3
     - At ss_cold and 1.08 V an NMOS with 0.13 um length cannot pass x1
       (0.69 V), so Cs2 samples a clipped x1.
     - serious
     - Transmission gates with low-threshold lengths (NMOS 1 um, PMOS 0.5 um)
       on Cs2 left plates and on the VOCM switches. The device tables showed
       a 120 kohm dead zone near 0.55 V for a minimum-length gate.
     - ``switch_ron_ss_cold`` table from ``make tables``, modulator bench at
       +0.4 and -0.4 at ss_cold.
   * - R4
     - Summing nodes and CMFB control nodes touch only capacitors and off
       switches, so .op sets them from leakage and the margins are taken
       around a saturated amplifier.
     - serious
     - Each such node gets its level from a settled clocked transient. Gate
       leakage puts about 1 nS on these nodes, so a 1 Tohm resistor could not
       hold them; each is tied instead through a 1e12 H bench inductor, open
       above 1 kHz where the sweep starts.
     - stability bench prints the .op levels against the transient's
       (``op_tran_delta_mv``).
   * - R5
     - Start-up of the CMFB loops eats the 300-clock DC runs.
     - serious
     - The first 40 clocks are start-up, only sinc3 windows wholly after them
       are averaged (two outputs, windows from clocks 40 and 104).
     - modulator bench prints ``cmfb_settle_clock`` (must be below 40) and
       ``first_window_clock``.
   * - R6
     - CI time left out the fault stage and the drawn block.
     - minor
     - The model bench keeps the fit and the long spectra. The modulator
       bench prints the agreement, from a fit without the noise run, so no
       whole-loop run is repeated. The CMFB fault aims at the start-up bench,
       one run a corner, and the model fault at the model bench.
     - bench CPU times in the README.
   * - R7
     - Noise budget lines misassigned.
     - minor
     - Budget recomputed: switch noise with the trim array, OTA noise as the
       whole closed-loop integral over OSR. The model bench measures it
       instead: .noise of integrator 1's held phase-1 network (noise across
       Cs1) and phase-2 network (differential summing-node noise, which Cs1
       takes away), split into white and 1/f parts.
     - model bench prints ``noise_sampled_uv``, ``noise_transfer_uv``,
       ``noise_flicker_uv`` and ``noise_inband_uv`` at every corner, with a
       note that they are estimates from .noise. At ff_hot the 1/f part is
       37 uV against the 2 uV line and sets the peak SNDR (Design failures,
       section 21).
   * - R8
     - OTA1 second stage too weak for 20 V/us, and phase 2 is the worst
       network for margin.
     - minor
     - Second stage about 64 uA a side, nulling resistor set in the phase-2
       network.
     - stability bench in both networks, integrator bench for settling.
   * - R9
     - Count error of a 16384-clock window is 0.08 mV, not 0.05 mV.
     - minor
     - Budget 0.08 mV, trimmed budget 0.42 mV.
     - logic bench: offsets of both signs near zero, between codes and near
       each end of the range must end within 0.318 mV (half a step and the
       count error). The worst of its 11 cases inside the range left
       0.242 mV; the trim bench left 0.25 mV on the transistors.
   * - R10
     - DC at 0.8 of full scale drives x2 to 0.28 V a side.
     - minor
     - OTA2 output range VOCM +- 0.35 V at ss_cold.
     - modulator bench prints ``x2_peak_v``; the 0.8 run of ``make corners``
       is not built yet.
   * - R11
     - The rounding step at code 63 could wrap to code 0.
     - minor
     - The rounding step never goes past code 63.
     - logic bench: offsets of -15.2 and -20 mV must end at code 63 and +15.2
       and +20 mV at code 0, with no step between 63 and 0. The planted fault
       ``trim_rounding_wrap`` lets the step wrap and is caught (15 failed
       checks).
   * - N1
     - The NAND SR latch can pass both outputs high while the StrongARM
       outputs fall together, and a late decision could overlap the DAC
       drives.
     - noted
     - Drives are gated with phase 2 only. The latch is now a NOR latch fed
       by one inverter a side, so a glitch leaves v and vb both low, and each
       drive is a NOR of p2b and the inverted decision, so both low turns
       both drives off.
     - row drive_overlap (modulator bench, 0 ns); rows
       comparator_glitch_levels and dac_both_low_drives (100 mV), where the
       comparator bench forces the glitch and the DAC bench holds v and vb
       low.

2. Second review
================

A second reading of the plan raised two cases on the offset trim.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The search counts start-up clocks in its first decision. With bs stuck
       high for 40 clocks and -1.0 mV of offset, the first window reads
       +1.2 mV too high and the search ends 0.76 mV off.
     - The controller must hold cal high and discard at least 256 clocks after
       supply and bias are valid, before its first window.
     - logic bench: bs stuck at 1 (offset -1.0 mV) and at 0 (+1.0 mV) for the
       100 clocks before ready and 255 after it must give the same code and
       window counts as a twin search on a clean bitstream (codes 34 and
       30), and a drop of ready mid-search restarts it.
   * - S2
     - With cal high, every charge step also carries the DAC's 500 mV, so a
       0.4% charge-transfer error read with v held at +1 looks like 2 mV of
       offset and is trimmed in.
     - The offset is the mean of the steps at v = +1 and v = -1 taken from
       the same x1 level, divided by the measured gain, before and after the
       search.
     - trim bench (``benches/trim.py``).

3. Review of the first circuit
==============================

The first transistor circuit was reviewed by reading its netlists and
benches, by a clean-clone CI run, and by short runs of the modulator deck with
other simulator settings. The table gives each finding with the repair made
and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The clocked benches repeated a run that stopped with 'timestep too
       small' under other tolerance, shunt and step settings, so the two
       modulator runs, or trim's runs at two codes, could come from different
       settings.
     - serious
     - The collapse was traced to Newton divergence in the comparator latch
       when one long step crosses an internal phase edge, with no voltage
       limiting in the kit's OSDI models. Five bench sources that drive
       nothing put a breakpoint every 0.35 ns over the clock generator's
       edges (``benches/edge_steps.inc``), and the start-up deck carries the
       grid to 35 ns after each edge while its supply ramps (Design
       failures, section 20). Every deck carries one option set and a
       collapse fails its bench; the repeat is gone.
     - every clocked bench at every corner in the sign-off run, none
       repeated.
   * - C2
     - 453 CPU minutes and 84 minutes of wall time for one CI run; a 300-clock
       run cost 30 CPU minutes.
     - serious
     - Default tolerances with trtol 10 on the whole loop, default tolerances
       on the integrator and trim benches after a tight run gave the same
       figures, trim runs of 12 clocks, a start-up run that ends after its
       window, and the drawn core's extraction simulated with its fingers
       joined. The aims of 240 CPU minutes and 50 minutes for CI with the
       model, agreement, logic and flow benches, and 8 CPU minutes for a
       300-clock run, are not met (523 and 83.5 minutes in the clean-clone
       run of f223869, and 14.9 minutes, in the README); both stand in
       signoff/pending. The agreement bench's six whole-loop runs are most
       of the rise from 311 CPU minutes.
     - CPU per bench and CI total in the README, section 4.
   * - C3
     - The start-up rows could not fail: ideal bench current from t = 0 and
       errors read 100 clocks after the ramp.
     - serious
     - The bench current ramps with the supplies through 100 Mohm and 1 pF.
       Both errors are read over the 20 clocks after ramp end plus 40 clocks,
       common modes against VOCM, currents against the full-supply operating
       point, and the run ends there.
     - startup bench, rows startup_cm_error and startup_bias_error.
   * - C4
     - The stability bench loaded OTA1 with 0.1 pF where the cell has 0.3 pF
       and held the summing nodes at 0.30 V where the loop sits at 0.32 to
       0.37 V.
     - serious
     - The bench runs the whole modulator for 20 clocks at zero input, then
       holds each phase at the levels the clocked run reached. Loads come
       from the cells, the drawn core's from its extraction. The differential
       loops break at 50 ohm gate resistors in each OTA.
     - stability bench, rows ota_phase_margin, cmfb_phase_margin,
       stability_held_levels and stability_settling.
   * - C5
     - cmfb_settle_clock, drive_overlap_ns, op_tran_delta_mv and the
       summing-node common modes printed with no limit.
     - serious
     - Each is a row of the project's own in ``signoff/bhiloop.toml``.
     - rows cmfb_settle_clock, output_cm_ripple, drive_overlap,
       s1_common_mode_ph1/ph2, s2_common_mode_ph1/ph2 and the stability
       bench's own rows.
   * - C6
     - Under the planted CMFB swap one stability run lost its operating
       point, so the fault was a listed miss.
     - serious
     - Each common-mode sense node is tied at DC to what its refresh
       capacitors hold, so every loop is closed at DC and the bisection that
       lost the operating point is gone. With OTA1 drawn, a swap in its
       schematic no longer reaches the simulated circuit, so that fault is
       caught by LVS and the margin row is guarded by the same swap in OTA2.
       With the 20 clocks that the settling row needs, the faulted
       circuit's held phase-1 operating point at ff_hot, 85 C, 1.08 V was
       lost, because the ties followed the railed loop past the supply and
       forward-biased the sense nodes' junctions; each tie is now held
       within the supply (Design failures, section 19).
     - faults ota1_cmfb_swap (LVS of the core) and ota2_cmfb_swap, both
       caught in the clean-clone CI run named in the README, section 3. The
       OTA2 swap is now aimed at startup_cm_error (D8); cmfb_phase_margin
       caught it at every condition before.
   * - C7
     - OTA2's output common mode sat 14 to 30 mV below VOCM.
     - minor
     - The output CMFB of both OTAs refers to a replica diode (vp1, vp2)
       that carries what one driver finger sinks, so loads and driver share
       one reference.
     - rows ota1_output_cm_error and ota2_output_cm_error (10 mV),
       startup_cm_error.
   * - C8
     - OTA1 crossed over at 20.3 MHz at ss, 1.08 V, 85 C against 25 MHz.
     - minor
     - OTA1's Miller capacitors shrink from 0.44 to 0.32 pF and its second
       stage runs at 90 uA on 60 fingers. OTA2 takes a quarter more bias.
     - rows ota1_crossover (25 MHz), ota2_crossover (15 MHz) and ota1_dc_gain
       (66 dB).
   * - C9
     - The integrator bench kept x1 within 0.125 V of its start.
     - minor
     - Groups of steps are also read with x1 near +0.48 V and -0.39 V, beside
       the 0.425 V that the loop reaches at 0.8 of full scale.
     - integrator bench (``cte_high_*`` and ``cte_low_*``, in cte_pct).
   * - C10
     - Comments stated values the netlists did not have.
     - minor
     - VOCM is a 60 kohm source with 2 pF, VCM carries 2 pF and the trim taps
       1 pF with a 12 to 15 mV dip, and the leak charge is 6 aC.
     - read against the netlists.

4. Review of the model, the trim controller and the drawn core
==============================================================

The model, the trim controller with its flow, the datasheet and the drawn
core of integrator 1 were reviewed by reading them, by a clean-clone CI run,
by the model's bitstreams analysed at tones, amplitudes and seeds that its
bench does not use, by the kit's DRC decks run on the core, and by small
deliberate bugs put into a copy of the controller. The table gives the
findings on simulation cost, on the controller and on how the documents
state the peak SNDR. D1 to D6, D11 and D13 (noise, the model's limits, the
core's drawing and the settling curve) are not built yet; the peak SNDR row
that they bear on stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D7
     - At ss_cold near 1.055 V the comparator's latch switches up to 9.7 ns
       after the clock edge, past the end of the breakpoint grid at
       7.35 ns.
     - serious
     - The grid goes on to 11.55 ns after each rising edge, about 1 ns
       past the latest latch decision at ss_cold (bs, two inverters later,
       changed up to 10.96 ns after the clock's 50% point in the CI run of
       7feb86a), from a table of event times per corner in
       benches/edge_steps.inc (Design failures, section 24). The cost was
       4.7% more Newton iterations at tt.
     - every clocked bench at every corner in the sign-off run; the
       modulator bench prints bs_delay_min_ns and bs_delay_max_ns, so a
       later decision shows where the grid must move.
   * - D8
     - The clean-clone CI run of 1c7d780 took 540 CPU minutes and 88
       minutes on 8 cores. The agreement bench repeated the modulator
       bench's six whole-loop runs and the stability bench ran at reltol
       1e-4.
     - serious
     - The modulator bench prints model_agreement, with the model fitted at
       its corner from the charge steps and the comparator and run with its
       noise off; the agreement bench is gone. The stability bench runs at
       the default tolerances, one trim run a sample, and the planted OTA2
       swap is aimed at the start-up row. The clock generator has 77 MOS
       (118), the comparator 23 (27) and the DAC 22 (28), 312 in the whole
       loop. The clean-clone CI run of 7feb86a took 218 CPU minutes and
       35.3 minutes; the 180 CPU minutes aimed at are not reached and stand
       in signoff/pending.
     - CPU per bench and CI total in the README, section 4.
   * - D9
     - 14 of 17 small bugs put into a copy of the controller were caught.
       The code-63 guard testing trim instead of the decided bit, the
       removed reset-release synchroniser and a ones counter one bit short
       passed, and the reset test checked unknown bits only.
     - minor
     - Logic bench cases at -14.70 mV (the last trial at code 63 is
       rejected, then the rounding windows keep 63) and with bs stuck high
       for the whole search (code 0, every window counting 16384). The reset
       test checks cal 1, trim 32 and done 0 in reset and on the two edges
       after release, and, with ready high at release, up to the first code
       change on edge 16660.
     - logic bench (trim_logic_bench) and reset test (trim_logic_reset,
       trim_logic_reset_values). In copies of the controller, the guard bug
       gave 4 failed checks, a counter one bit short 5, a removed cal reset
       value 22 and 27 value errors, a removed release synchroniser 2 value
       errors. A ones register one bit short beside a full-width sum cannot
       change the search and is not caught.
   * - D10
     - ready was a whole false path, the bs input delays were not measured,
       and the flow neither checked parasitic annotation nor judged slew,
       capacitance and fanout.
     - minor
     - ready keeps a bound of one clock period with set_max_delay
       -ignore_clock_latency and no hold check. The bs input delays are the
       modulator bench's shortest clock-to-bs delay at ff_hot and longest at
       ss_cold. The flow fails on a loaded net without parasitics and prints
       the three violation counts.
     - flow rows trim_logic_slew, trim_logic_capacitance and
       trim_logic_fanout, the slack rows, and bs_delay_min_ns and
       bs_delay_max_ns of the modulator bench.
   * - D12
     - Comments stated a 1.6 ns decision (3.6 ns), 332 to 61 fingers (400
       to 64), kohm/sq for kohm um, x1 from 0.34 to 0.94 V (0.33 to 0.87),
       a 1 kohm clock source that only the clock generator's bench has, and
       a pair length kept long for 1/f noise at 0.5 um.
     - minor
     - Corrected.
     - read against the netlists and the crossed-corner record.
   * - D2, D3, D11
     - Peak above the allowed 0.8 of the reference, 1/f noise counted only
       above about 250 Hz, phase-2 noise without the trim array.
     - serious
     - Documents state the row as unmet at every corner.
     - sndr_peak, signoff/pending.
