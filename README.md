# bhiloop

bhiloop is a fully differential second-order switched-capacitor delta-sigma
modulator for the sensor ADC of a 1.2 V microcontroller on IHP SG13G2. It
covers a 10 kHz band at a 5.12 MHz clock (oversampling ratio 256) against a
0.5 V differential reference, with a 6-bit offset trim that is searched at
power-up. Every analog block is a hand-written SPICE subcircuit on sg13_lv
devices, cap_cmim capacitors and rppd resistors.

The switched-capacitor network follows the finite-GB method of "New structure
of SC filters with reduced GB effect" (sections 2 and 4). Both integrators are
delaying, integrator 2 samples x1 only while integrator 1 holds, and so no OTA
output is ever connected to another OTA's summing node while that node
settles. The feedback capacitor holds 0.76 of the first summing node in its
transfer phase and 0.96 in its hold phase (0.63 and 0.94 at the second), and
the capacitor spread inside each integrator is 4. The figures and curves
are collected in the bhiloop datasheet in doc/.

## 1. Block diagram

```
            +-----------------+        +-----------------+
 vinp/vinn->| integrator1     |--x1--->| integrator2     |--x2--+
   cal ---->| Cs1 2p  Ci1 8p  |        | Cs2 2x0.25p     |      |
 trim[5:0]->| OTA1, trimdac   |        | Ci2 1p  OTA2    |      v
            +-----------------+        +-----------------+  comparator
                ^    ^  vcm, taps           ^                  | v, vb
                |    +---- ladder <- vrefp, vrefn              v
                +------------ refdac (VREFP/VREFN by v) <------+--> bs
   clk -> clockgen (p1, p2, early phases)    ibias -> bias (OTA currents, VOCM)
```

The blocks are listed in the table below, one file each under cells/.

| Block | File | Contents |
|---|---|---|
| OTA1, OTA2 | ota1.spice, ota2.spice | two-stage Miller, PMOS input, NMOS second stage (cascoded in OTA1), rppd nulling resistor, two switched-capacitor CMFB loops |
| comparator | comparator.spice | StrongARM, NMOS input pair, buffered NAND SR latch |
| refdac | refdac.spice | phase-2 gating of v and vb, reference switches of both integrators |
| trimdac | trimdac.spice | 6-bit binary cap_cmim array per side (unit 3.8 fF), tap multiplexers, bottom-plate switches; written by gen_trimdac.py |
| ladder | ladder.spice | 16-segment rppd divider, VCM and the trim taps, cmim decoupling |
| clockgen | clockgen.spice | non-overlapping phases, early-falling copies, cal gating, drivers |
| bias | bias.spice | NMOS mirror of the bench current, VOCM divider |
| integrator1, integrator2, bhiloop | same names | netlists of the blocks with their switches and capacitors |

The top-level ports are given below.

| Port | Direction | Description |
|---|---|---|
| avdd, dvdd | supply | analog and clock supplies, 1.08 to 1.32 V |
| vss | ground | common ground |
| vinp, vinn | input | analog input, common mode 0.3 V |
| vrefp, vrefn | input | reference, 0.55 V and 0.05 V |
| ibias | input | bench bias current, 10 uA into the pin |
| clk | input | bench clock, 5.12 MHz, 50% duty |
| cal | input | high samples VCM instead of the input, for the trim search |
| trim5 to trim0 | input | trim code, offset binary |
| bs | output | bitstream, valid in phase 2 |

## 2. Layout

The core of integrator 1 (OTA1, its plate switches, Cs1 and Ci1) is drawn by
layout/int1core.py with the kit's PCells and explicit wires. The 40 capacitor
units of 0.5 pF sit in one common-centroid array with a ring of 30 dummies,
the input pair and its loads are common-centroid and mirrored, and the
left-plate, input and clock wiring is kept off the summing nodes by grounded
lines (Design failures, sections 11 and 15). `make layout` draws it and runs
signoff/int1core.toml: the kit's DRC, LVS, capacitance extraction, a transfer
bench on the extraction, and the project's own checks of LU.b and the
wide-metal spacing (layout/rules.py). Every bench of signoff/bhiloop.toml that
holds the core simulates its extraction, with the fingers that Magic splits
joined again by layout/merge_fingers.py (`make extracted`).

![Integrator 1 core](doc/plots/int1core_layout.png)

## 3. Results

The table below gives each row of the specification that has a bench, with
the worst figure at each corner over the conditions that the row names
(-40 and 85 C, 1.08 and 1.32 V, or 8 mismatch samples). Every bench that
holds integrator 1 simulates the extraction of its drawn core (capacitance
only, fingers joined) with every other block from its schematic, and the
source column says so; 'extracted' means the core alone, in its own
configuration, and 'model' means the real-number model fitted to block
simulations of that netlist at the same corner. All figures come from the
clean-clone CI run of commit f223869 on 2026-12-24
(build/signoff/bhiloop/spec/table.md and values.csv of that run). The
figures of rows that the earlier run of 4b089b5 also had are the same within
the last digit shown.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| sndr_peak, 1 kHz tone, peak over 15 amplitudes | 80 dB min (stretch 86) | 80.30 | 81.03 | 79.59 (not met) | model | model |
| dc_mean_error, +-0.4 of the reference | 1.0 % FS max | 0.0761 | 0.0806 | 0.0753 | schematic, core extracted | modulator |
| model_agreement, decimated means at +-0.4 | 0.5 % FS max | 0.0492 | 0.0450 | 0.0526 | model against schematic, core extracted | agreement |
| analog_power, avdd and dvdd | 0.6 mW max (tt) | 0.395 | - | - | schematic, core extracted | modulator |
| charge_transfer_error, worst of -40/85 C and 1.08/1.32 V | 0.5 % max (stretch 0.2) | 0.0665 | 0.0557 | 0.0818 | schematic, core extracted | integrator |
| ota_phase_margin, worst network and condition | 60 deg min | 67.2 | 69.8 | 64.5 | schematic, core extracted | stability |
| cmfb_phase_margin, worst loop and condition | 45 deg min | 93.9 | 91.1 | 95.3 | schematic, core extracted | stability |
| offset_untrimmed, worst of 8 samples | 15 mV max | 3.82 | 3.82 | 3.76 | schematic, core extracted | trim |
| offset_trimmed, worst of 8 samples, code found by the controller | 0.5 mV max | 0.255 | 0.129 | 0.234 | schematic, core extracted | trim |
| startup_cm_error, worst OTA | 20 mV max | 6.33 | 8.79 | 7.37 | schematic, core extracted | startup |
| startup_bias_error | 2 % max | 0.0001 | 0.0001 | 0.0001 | schematic, core extracted | startup |
| cmfb_settle_clock (own row, review R5) | clock 39 max | 24 | 22 | 26 | schematic, core extracted | modulator |
| output_cm_ripple (own row) | 5 mV max | 2.20 | 2.11 | 2.10 | schematic, core extracted | modulator |
| drive_overlap (own row, review N1) | 0 ns max | 0 | 0 | 0 | schematic, core extracted | modulator |
| s1 common mode, phase 1 and 2 (own rows, review R2) | 0.25 to 0.35 V | 0.300 to 0.304 | 0.300 to 0.302 | 0.300 to 0.307 | schematic, core extracted | modulator |
| s2 common mode, phase 1 and 2 (own rows, review R2) | 0.25 to 0.40 V | 0.315 to 0.318 | 0.314 | 0.314 to 0.324 | schematic, core extracted | modulator |
| ota1_crossover (own row) | 25 MHz min | 28.7 | 25.9 | 32.3 | schematic, core extracted | stability |
| ota2_crossover (own row) | 15 MHz min | 20.4 | 18.2 | 23.2 | schematic, core extracted | stability |
| ota1_dc_gain (own row) | 66 dB min | 67.3 | 68.1 | 66.5 | schematic, core extracted | stability |
| ota1 and ota2 output_cm_error (own rows) | 10 mV max | 7.22, 6.64 | 8.11, 5.68 | 7.05, 7.72 | schematic, core extracted | stability |
| stability_held_levels (own row) | 3 mV max | 2.08 | 1.91 | 2.26 | schematic, core extracted | stability |
| stability_settling (own row) | 1 mV max | 0.49 | 0.50 | 0.51 | schematic, core extracted | stability |
| transfer_error of the drawn core, ideal phases (int1core) | 0.5 % max | 0.0262 | 0.0173 | 0.0393 | extracted | transfer |
| area of the drawn core (int1core) | 62,000 um2 max | 60,383 | - | - | layout | bounding box in int1core |
| LU.b tie distance and wide-metal spaces (int1core, own script) | 20 um, 0 | 4.96 um, 0 | - | - | layout | rules |
| trim_logic_bench, failed checks | 0 max | 0 | - | - | RTL on the model | logic |
| trim_logic_reset, unknown output bits after reset | 0 max | 0 | - | - | RTL | logic |
| trim_logic_route, violations after detailed routing | 0 max | 0 | - | - | routed controller | flow |
| trim_logic setup and hold slack, slow corner, 5% derate | 0 ns min | 134.70, 0.394 | - | - | routed controller, extracted | flow |
| trim_logic setup and hold slack, fast corner, 5% derate | 0 ns min | 134.93, 0.135 | - | - | routed controller, extracted | flow |

Every corner's figures and the project's own rows are in the run's table,
which CI prints. The trim bench takes each sample's offset and trim step
from charge steps at codes 32 and 0, runs the trim controller on the model
carrying those figures, and measures the offset again at the code that the
controller found.

The model's peak SNDR misses 80 dB at ff_hot and stands in
signoff/pending. The 1/f noise of OTA1 sets it (Design failures, section
21). Three attempts are recorded below, each from `signoff sim` of the model
bench.

| Attempt | Run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1. All noise, 1/f included, injected as one white sequence; amplitudes to -1 dBFS | working tree before ff19639, core extracted | 79.63 | - | - |
| 2. 1/f part injected as 1/f (section 7), amplitudes in 0.5 dB steps near the top | CI run of f223869, core extracted | 80.30 | 81.03 | 79.59 |
| 3. OTA1 input pair 40 um by 0.75 um (8 fingers) and loads 2 um by 4 um, a copy of the project with the core from its schematic | outside the product | - | - | 80.62 (78.65 unchanged) |

The third attempt also held the stability and integrator rows at ff_hot
(phase margin 66.9 deg, OTA1 crossover 37.6 MHz, gain 68.8 dB, charge-
transfer error 0.076%). The stability deck, from which the model bench's
noise deck is built, names OTA1's nets as the core's extraction spells them
(xota_cm1s), so the copy named them as the schematic does (xota.cm1s) for
these runs. In that copy the input pair carried 83% of the 1/f
noise power at 1 kHz and the loads 17%. Taking it into the product needs
the core redrawn and every bench run again, which was not done.

The whole modulator at 0.8 of full scale (review R10, `make corners`, outside
CI) gave the figures below, from `signoff sim crossings/bhiloop.toml
modulator_fs08 --corner CORNER` with the core extracted, all three corners
run on commit 59faf88. The first ff_hot run, on 0e84864, had stopped with
'timestep too small' (Design failures, section 18).

| Corner | dc_error_pct at +-0.8 | x2_peak_v | power_mw |
|---|---|---|---|
| tt | 0.1102 | 0.345 | 0.394 |
| ss_cold | 0.1048 | 0.285 | 0.304 |
| ff_hot | 0.1056 | 0.319 | 0.501 |

The block benches at the crossed corners (`make crossings`, outside CI) are
recorded in Crossed corners, section 3.

## 4. CPU and run time

The benches run one ngspice thread each, with one option set written in each
deck. The CPU of one run of each bench is given below, measured with
/usr/bin/time around `signoff sim` (user time of all its ngspice runs,
divided by their number), with other simulations sharing the 8 cores as
noted, which adds some CPU to each.

| Bench | Runs per corner in CI | CPU per run | Measured on |
|---|---|---|---|
| modulator (`make typ`) | 2 of 300 clocks, side by side | 14.9 min | 45c6cd7, tt, 7 other runs beside it |
| integrator | 4 of 36 clocks | 2.0 min | 45c6cd7, ff_slow_passives, 6 other runs beside it |
| stability | 4, each 21 clocks of the whole loop, then 12 held-phase loops | 3.6 min | 0e84864, crossed corners, 15 other runs beside it |
| startup | 1 of 21.7 us (10 us ramp, then 60 clocks) | 7.7 to 8.7 min | 4b089b5, tt, ss_cold and ff_hot side by side |
| trim | 8 samples of 3 runs of 12 clocks, and a search of the controller on the model | 3.0 min a sample | f223869, tt, 3 other runs beside it |
| model | 2 step runs of 24 clocks, 1 comparator run, 1 noise run (21 clocks of the whole loop, two .noise sweeps), 15 model runs of 2^16 clocks | 6.4 min, 7.8 at ff_hot, with the core's extraction | before ff19639, tt and ff_hot, 3 other runs beside it |
| agreement | the model bench's fit, 2 whole-loop runs of 300 clocks side by side, 2 model runs | 44 min | ff19639, tt, 4 other runs beside it |
| logic | 18 searches of 131,458 clocks in Icarus, the reset test | 0.9 min | f223869, alone |
| flow | synthesis, place and route and timing of the controller, 2 threads | 2.2 min | ff19639, alone |
| clockgen, comparator, refdac (not in CI, no rows) | 1 each | 1.8, 1.8 and 0.9 min | 0e84864, crossed corners |

The fault stage runs the stability bench again at its 12 conditions under the
planted OTA2 swap, the model bench at the three corners under the planted
reference-switch fault, and the logic bench under the planted rounding
wrap. The clean-clone CI run of commit f223869 (.ci/run with an empty HOME,
8 cores, nothing else running) took 523 CPU minutes and 83.5 minutes of
wall time, 61 of them in the benches and 20.7 in the fault stage, at 6.25
cores on average, against aims of 240 CPU minutes and 50 minutes. The run of
4b089b5, before the model, agreement, logic and flow benches, took 311 CPU
minutes and 48 minutes. The agreement bench adds six whole-loop runs of 300
clocks to the modulator bench's six (about 110 CPU minutes), and the planted
reference-switch fault runs the model bench again at three corners. On a
machine with two cores a run would take more than four hours, past CI's
120-minute limit. Two aims are not met, and both stand in signoff/pending:

- `make typ` (two 300-clock runs at tt, side by side) takes 14.9 CPU
  minutes a run against 8, 15.1 minutes of wall time. Three recorded
  attempts did not reach 8: default tolerances with edge breakpoints (from
  30 to about 18 CPU minutes), trtol 10 (9% less), and wider step ceilings
  and charge tolerance, which changed the figures or stopped the run (Design
  failures, section 4). What remains is PSP103 evaluation, about 5 us a
  device and Newton iteration, for about 360 MOS and 1,600 to 1,900
  iterations a clock; a third of the devices are the clock generator's.
- CI's total CPU and wall time, for the same reason: 12 whole-loop runs of
  300 clocks (modulator and agreement), 12 integrator runs, 3 start-up runs,
  24 trim samples, 24 stability runs of the whole loop and 6 model fits. The breakpoints that keep Newton out of
  the comparator's latch divergence (Design failures, sections 4, 18 and 20)
  are part of the cost: the +0.4 modulator run at tt in the CI run of
  b69c0d7 took 396 time points a clock, 283 of them in the 0.7 to 7.4 ns
  after each clock edge where the breakpoints lie, because ngspice starts the
  step after a breakpoint at first order and at a tenth of the shorter of the
  last step and the gap to the next breakpoint. A clock generator and
  comparator with fewer events in sequence after each edge, or a mend of the
  divergence that lets the grid go, is where the next saving lies.

## 5. Use

The project needs ngspice, KLayout's Python module, Magic and Netgen (for
the sign-off's extraction and LVS), Python 3 with numpy, scipy, pytest and
matplotlib, and the sign-off command `signoff`, which is installed on the
build machine and runs every bench at every corner. Only a last line reading
SIGNOFF PASS is signed off; SIGNOFF OPEN means that what failed is all in
signoff/pending.

```
make typ      # whole modulator at typical, 300 clocks at +0.4 and -0.4, sinc3 of 64
make test     # measurement and layout-rule tests (pytest); .ci/run calls this
```

Both install the Python packages that they use first (`make deps`), and
`make typ` draws and extracts the core before it simulates. Other targets:
`make tables` (gm/ID, threshold and switch tables into build/tables), `make
corners` (every bench at every corner and the runs at 0.8 of full scale),
`make mc` (trim bench with 8 mismatch samples at each corner), `make
crossings` (block benches at the crossed corners), `make layout` (draw the
core, sign it off, plot it), `make signoff` (both configurations), `make
model` (model fit and long spectra at each corner, section 7), `make trim`
(the trim controller on the model fitted at tt, inputs shorted, section 8),
`make logic` (logic bench and reset test) and `make flow` (place and route
of the controller). The model, logic and flow targets also need Icarus
Verilog, Yosys with read_slang and OpenROAD-flow-scripts (FLOW_HOME,
/opt/orfs/flow by default).

## 6. Status

Items not met are listed in signoff/pending, which CI prints: the model's
peak SNDR at ff_hot, which OTA1's 1/f noise holds 0.4 dB under 80 dB
(Design failures, section 21), the planted reference-switch fault, which
drives the model's SNDR to 2 to 14 dB but aims at that same row, so
signoff counts no catch while the row fails without it, and the two CPU
aims of section 4. Design
failures met so far, with cause and fix, are kept in Design failures, and
the review findings with the tests that cover them in bhiloop design review
of the plan; these records, Crossed corners and the datasheet are in doc/.

## 7. Real-number model

model/bhiloop_model.sv is a real-number SystemVerilog model of the loop,
run in Icarus Verilog. On each rising clock edge it decides v from x2 with
the comparator's offset and hysteresis, then updates both integrators from
their old states, as the delaying integrators do in phase 2. Integrator 1
has the gain a1 (1 + a1_slope x1 + a1_curve x1^2), which holds its
charge-transfer error and its change over the swing, and the pole pole1,
which holds its leak. Integrator 2 has the gains a2 from x1 and b2 from the
DAC and the pole pole2. The input carries the offset at code 32, the trim
step per code, a white Gaussian sequence and 1/f noise, all from one seed.

The parameters come from block simulations that the model bench runs at its
corner on the netlists that signoff supplies, with the core of integrator 1
from its extraction (benches/model_fit.py). They are listed below.

| Parameter | Block simulation | Fit |
|---|---|---|
| a1, a1_slope, a1_curve, pole1, offset | integrators 1 and 2, reference DAC and comparator load, cal high, code 32, a forced decision pattern that takes x1 through 0, +-0.25 and +-0.5 of the reference with both signs of v (24 clocks) | least squares of the 16 charge steps after 8 settling clocks |
| trim_step | the same at code 0 | offsets at codes 32 and 0 |
| a2, b2, pole2 | x2 of the code-32 run | least squares of its 16 steps |
| comp_offset, comp_hyst | comparator alone, a staircase of 0.1 mV steps from -0.95 to +0.95 mV and back | thresholds up and down |
| noise, flicker | .noise of integrator 1 in its held phases (bhiloop datasheet, section 6) | white floor and 1/f part of the phase-2 summing-node noise, noise across Cs1 in phase 1 |

The fitted parameters of the clean-clone CI run of commit f223869 are
given below, in units of the reference (0.5 V) where no unit is given.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| a1 | 0.24969 | 0.24972 | 0.24965 |
| a1_slope | -5.8e-5 | -1.08e-4 | -1.8e-5 |
| a1_curve | -1.9e-5 | -1.85e-4 | -5.9e-5 |
| pole1 | 0.999897 | 0.999895 | 0.999877 |
| a2 | 0.49910 | 0.49896 | 0.49932 |
| b2 | 0.24931 | 0.24925 | 0.24934 |
| pole2 | 0.99946 | 0.99954 | 0.99931 |
| offset at code 32 (mV) | 0.2185 | 0.2322 | 0.2060 |
| trim step (mV per code) | 0.4743 | 0.4741 | 0.4745 |
| comparator offset and hysteresis (mV) | 0 | 0 | 0 |
| white noise per clock (uV rms) | 238.0 | 220.5 | 262.6 |
| 1/f density at 1 kHz (nV/rtHz) | 359 | 321 | 382 |

The largest residual of the integrator fits was 4.5e-5 of the reference a
step. The comparator read no offset or hysteresis at the staircase's 0.1 mV
resolution, as its devices carry no mismatch in these runs.

The model bench (benches/model.py) writes the parameters to model.params in
its run folder, then runs a 1015.625 Hz tone (13 cycles in 2^16 clocks, the
coherent tone nearest 1 kHz) for 2^16 clocks after 1024 start-up clocks at
15 amplitudes from -80 to -0.5 dBFS. measure/spectrum.py windows each
record with a 4-term Blackman-Harris window and takes the SNDR over the
10 kHz band, with the bins under the window's DC lobe and the tone's lobe
given the mean of their neighbours, and the bench prints the peak as
sndr_peak_db. The model sets no limit on the OTA outputs, so above the peak
it shows the loop's own overload but not clipping. The agreement
bench (benches/agreement.py) fits the same way, runs the model and the whole
modulator on transistors at +0.4 and -0.4 of the reference for 300 clocks,
decimates both with the modulator bench's sinc3 window, and prints the
larger difference of the means as dc_agreement_pct.

## 8. Trim controller

rtl/trim_search.sv searches the trim code at power-up (bhiloop datasheet,
section 5). It holds cal high at code 32, counts 256 start-up clocks once ready is
high, then sets the six bits by successive approximation on the count of
ones over 16384 clocks, each window after 16 uncounted clocks. A last pair
of windows at the found code and the one above keeps the code whose count
lies nearer 8192, and is skipped at code 63. The ports, reset and timing are
given below.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | modulator clock, 5.12 MHz |
| rst_n | input | 1 | reset, active low, asserted asynchronously, released through two flops |
| ready | input | 1 | supply and bias valid, asynchronous, synchronised by two flops |
| bs | input | 1 | bitstream, registered on the rising edge of clk |
| cal | output | 1 | high from reset to the end of the search |
| trim | output | 6 | trim code, offset binary, 32 from reset |
| done | output | 1 | high once the code is final |

| Item | Value |
|---|---|
| Outputs in reset | cal 1, trim 32, done 0 |
| ready synchroniser | 2 clocks; a drop restarts the search on the third edge with ready low |
| Start-up clocks, cal high at code 32 | 256, counted only while ready is high |
| Uncounted clocks before each window | 16 |
| Window | 16384 clocks |
| Windows | 6 of successive approximation and 2 of rounding (6 in all at code 63) |
| Code changes | edge 16657 + 16400 n after ready |
| cal falls, done rises | edge 131458, 25.675 ms (98658, 19.269 ms, at code 63) |

The logic bench (benches/logic.py, rtl/tb/trim_search_tb.sv) runs the controller on
the model in Icarus, one run a case, with the loop's nominal coefficients
typed into tests/cases/logic_loop.params (a1 0.25, a2 0.5, b2 0.25, ideal
integrators and comparator, 20 uV rms of white noise a clock, seed 1, trim
step 0.476 mV) and the case's planted offset. A checker repeats the search
from the same bits and compares every clock. It checks that no output bit is
unknown, that cal and done change only at the end of the last window, that
every code change falls on the checker's edge and takes its code, that no
code changes during start-up, that the code never steps between 63 and 0,
that the code holds for 512 clocks after done, and the search length. Inside
+-15 mV the residual offset must be at most 0.318 mV (half a step and the
0.08 mV count error of a window, review finding R9), and beyond it the code
must be exactly 0 or 63 (R11). In the stuck cases bs is held for the 100
clocks before ready and 255 clocks after it, and a twin controller on a twin
model with a clean bitstream must match every clock and window count (S1).

The cases and their results in the clean-clone CI run of commit f223869
are given below. Every case passed, and the bench printed bench_failures = 0.

| Case | Offset (mV) | Condition | Code | Residual (mV) | Clocks to done |
|---|---|---|---|---|---|
| zero | 0 | | 32 | 0.000 | 131458 |
| p0.1mV, m0.1mV | +-0.100 | | 32 | +-0.100 | 131458 |
| p0.71mV | 0.710 | between codes | 30 | -0.242 | 131458 |
| m0.71mV | -0.710 | between codes | 33 | -0.234 | 131458 |
| p5.5step, m5.5step | +-2.618 | between codes | 26, 37 | -0.238 | 131458 |
| p21.5step, m21.5step | +-10.234 | between codes | 10, 53 | -0.238 | 131458 |
| p14.9mV | 14.900 | near the end of the range | 1 | 0.144 | 131458 |
| m14.9mV | -14.900 | near the end of the range | 63 | -0.144 | 98658 |
| p15.2mV, p20mV | 15.2, 20.0 | beyond the range | 0 | -0.032, 4.768 | 131458 |
| m15.2mV, m20mV | -15.2, -20.0 | beyond the range | 63 | -0.444, -5.244 | 98658 |
| stuck_high | -1.000 | bs stuck at 1 in start-up | 34 | -0.048 | 131458 |
| stuck_low | 1.000 | bs stuck at 0 in start-up | 30 | 0.048 | 131458 |
| ready_drop | 3.300 | ready low for 50 clocks at edge 20000 | 25 | -0.032 | 131458 after the return |

The planted fault trim_rounding_wrap, which lets the rounding step wrap from
code 63 to 0, gave bench_failures = 15 in the fault stage of the same run,
five failed checks in each of the three cases that end at code 63.

The reset test (rtl/tb/trim_reset_tb.sv, run by the same command) drives rst_n,
ready and bs unknown or at random levels, asserts and releases reset between
clock edges, and samples cal, trim and done bit by bit on 1322 clocks after
reset, across ready toggles and into the first window.

flow/run_flow.py runs the stock OpenROAD-flow-scripts flow of the ihp-sg13g2
platform on the controller (flow/config.mk, 195.3125 ns clock, slow and fast
Liberty corners, a 5% derate in flow/constraint.sdc) through detailed
routing, then times the routed design with OpenSTA one corner at a time with
its extracted parasitics, wire capacitance scaled by 1.12 at the slow corner
and 0.88 at the fast one. In the CI run of f223869 it routed with no
violation, and the worst slacks were 134.70 ns (setup) and 0.394 ns (hold)
at the slow corner and 134.93 ns and 0.135 ns at the fast one. The
controller has 67 flip-flops in about 490 cells on a die of 142 by 142 um.
The RTL's uncounted clocks before each window (16) are a choice of the
design: a new code reaches the registered bitstream about five clocks later,
and those clocks would otherwise add a count error about as large as the
0.08 mV budget.
