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
| comparator | comparator.spice | StrongARM, NMOS input pair, one inverter a side into a NOR SR latch |
| refdac | refdac.spice | decision inverters, phase-2 NOR drives, reference switches of both integrators (NMOS only to vrefp) |
| trimdac | trimdac.spice | 6-bit binary cap_cmim array per side (unit 3.8 fF), tap multiplexers, bottom-plate switches; written by gen_trimdac.py |
| ladder | ladder.spice | 16-segment rppd divider, VCM and the trim taps, cmim decoupling |
| clockgen | clockgen.spice | non-overlapping phases, early-falling copies, cal gating, drivers, 77 MOS |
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
clean-clone CI run of commit 7feb86a on 2026-12-25
(build/signoff/bhiloop/spec/table.md and values.csv of that run).

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| sndr_peak, 1 kHz tone, the run's peak over 15 amplitudes to -0.5 dBFS, 2^16 clocks (not met at any corner on the datasheet's input range and noise band) | 80 dB min (stretch 86) | 80.08 | 81.09 | 79.58 | model | model |
| dc_mean_error, +-0.4 of the reference | 1.0 % FS max | 0.0776 | 0.0818 | 0.0711 | schematic, core extracted | modulator |
| model_agreement, decimated means at +-0.4 | 0.5 % FS max | 0.0450 | 0.0439 | 0.0408 | model against schematic, core extracted | modulator |
| analog_power, avdd and dvdd | 0.6 mW max (tt) | 0.393 | - | - | schematic, core extracted | modulator |
| charge_transfer_error, worst of -40/85 C and 1.08/1.32 V | 0.5 % max (stretch 0.2) | 0.0652 | 0.0543 | 0.0805 | schematic, core extracted | integrator |
| ota_phase_margin, worst network and condition | 60 deg min | 67.1 | 69.7 | 64.5 | schematic, core extracted | stability |
| cmfb_phase_margin, worst loop and condition | 45 deg min | 93.9 | 91.1 | 95.4 | schematic, core extracted | stability |
| offset_untrimmed, worst of 8 samples | 15 mV max | 3.73 | 3.80 | 3.57 | schematic, core extracted | trim |
| offset_trimmed, worst of 8 samples, code found by the controller | 0.5 mV max | 0.200 | 0.213 | 0.216 | schematic, core extracted | trim |
| startup_cm_error, worst OTA | 20 mV max | 6.88 | 8.64 | 7.02 | schematic, core extracted | startup |
| startup_bias_error | 2 % max | 0.0001 | 0.0001 | 0.0001 | schematic, core extracted | startup |
| cmfb_settle_clock (own row, review R5) | clock 39 max | 24 | 22 | 26 | schematic, core extracted | modulator |
| output_cm_ripple (own row) | 5 mV max | 2.33 | 2.12 | 2.22 | schematic, core extracted | modulator |
| drive_overlap (own row, review N1) | 0 ns max | 0 | 0 | 0 | schematic, core extracted | modulator |
| comparator_glitch_levels (own row, review N1) | 100 mV max | 0.005 | 0.005 | 0.009 | schematic | comparator |
| dac_both_low_drives (own row, review N1) | 100 mV max | 0.002 | 0.0003 | 0.028 | schematic | refdac |
| s1 common mode, phase 1 and 2 (own rows, review R2) | 0.25 to 0.35 V | 0.300 to 0.304 | 0.300 to 0.302 | 0.300 to 0.307 | schematic, core extracted | modulator |
| s2 common mode, phase 1 and 2 (own rows, review R2) | 0.25 to 0.40 V | 0.315 to 0.318 | 0.313 to 0.313 | 0.314 to 0.324 | schematic, core extracted | modulator |
| ota1_crossover (own row) | 25 MHz min | 28.7 | 25.8 | 32.3 | schematic, core extracted | stability |
| ota2_crossover (own row) | 15 MHz min | 20.4 | 18.2 | 23.2 | schematic, core extracted | stability |
| ota1_dc_gain (own row) | 66 dB min | 67.4 | 68.1 | 66.5 | schematic, core extracted | stability |
| ota1 and ota2 output_cm_error (own rows) | 10 mV max | 7.87, 6.31 | 8.66, 5.38 | 7.65, 7.37 | schematic, core extracted | stability |
| stability_held_levels (own row) | 3 mV max | 2.30 | 2.06 | 2.55 | schematic, core extracted | stability |
| stability_settling (own row) | 1 mV max | 0.55 | 0.51 | 0.57 | schematic, core extracted | stability |
| transfer_error of the drawn core, ideal phases (int1core) | 0.5 % max | 0.0262 | 0.0173 | 0.0393 | extracted | transfer |
| area of the drawn core (int1core) | 62,000 um2 max | 60,383 | - | - | layout | bounding box in int1core |
| LU.b tie distance and wide-metal spaces (int1core, own script) | 20 um, 0 | 4.96 um, 0 | - | - | layout | rules |
| trim_logic_bench, failed checks | 0 max | 0 | - | - | RTL on the model | logic |
| trim_logic_reset and trim_logic_reset_values (own row), unknown bits and wrong values after reset | 0 max | 0, 0 | - | - | RTL | logic |
| trim_logic_route, violations after detailed routing | 0 max | 0 | - | - | routed controller | flow |
| trim_logic setup and hold slack, slow corner, 5% derate | 0 ns min | 174.49, 0.394 | - | - | routed controller, extracted | flow |
| trim_logic setup and hold slack, fast corner, 5% derate | 0 ns min | 175.09, 0.135 | - | - | routed controller, extracted | flow |
| trim_logic slew, capacitance and fanout (own rows), pins over a limit | 0 max | 0, 0, 0 | - | - | routed controller, extracted | flow |

Every corner's figures and the project's own rows are in the run's table,
which CI prints. The trim bench makes one transient a sample. It reads the
sample's offset and trim step from charge steps at codes 32 and 0, pauses
while the trim controller searches on the model carrying those figures,
then reads the offset at the code that the controller found and once more
at code 32. The two reads at code 32 differ by -13 to +41 uV over the 24 samples, which shows that
every code of a sample runs on the same mismatch draw.

The sndr_peak row is not met at any corner on the datasheet's input range
and noise band, and it stands in signoff/pending. The 79.58 dB at ff_hot,
the only miss that signoff reads, is the run's peak, above 0.8 of the
reference, on a 2^16-clock record. Such a record counts the 1/f noise only
from about 250 Hz, and the phase-2 noise that the model injects leaves out
the trim array's share (bhiloop datasheet, sections 4 and 6). The 1/f noise
of OTA1 is most of the in-band noise (Design failures, section 21). Three
attempts are recorded below, each from `signoff sim` of the model bench.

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
run on commit 59faf88, before the clock generator, comparator and DAC were
made leaner and the breakpoint grid was carried past the comparator's
decision; they were not run again on this design. The first ff_hot run, on
0e84864, had stopped with 'timestep too small' (Design failures, section
18).

| Corner | dc_error_pct at +-0.8 | x2_peak_v | power_mw |
|---|---|---|---|
| tt | 0.1102 | 0.345 | 0.394 |
| ss_cold | 0.1048 | 0.285 | 0.304 |
| ff_hot | 0.1056 | 0.319 | 0.501 |

The block benches at the crossed corners (`make crossings`, outside CI) are
recorded in Crossed corners, section 3.

## 4. CPU and run time

The benches run one ngspice thread each, with one option set written in each
deck. The table below gives each bench's runs and the time of one run in the
clean-clone CI run of commit 7feb86a (.ci/run with an empty HOME, 8 cores,
nothing else running), read from the times of each run's files. CI keeps
eight single-thread simulations running side by side on the 8 cores, which
share their execution units, so a run there takes about twice its time
alone (a 300-clock run about 20 minutes in CI against 10.0 alone).

| Bench | Runs per corner in CI | Time per run, tt, ss_cold, ff_hot |
|---|---|---|
| modulator (`make typ`) | 2 of 300 clocks side by side; the model fit (2 step runs of 24 clocks, 1 comparator run) beside them; 2 model runs | 20.1, 19.7, 20.0 min a 300-clock run; 2.9 min a step run |
| integrator | 4 of 36 clocks | 3.3, 2.4, 2.4 min |
| stability | 4, each 21 clocks of the whole loop, then 12 held-phase loops | 1.2, 1.1, 1.1 min |
| startup | 1 of 21.7 us (10 us ramp, then 60 clocks) | 4.5, 4.5, 4.5 min |
| trim | 8 samples, one transient of 28 clocks each, with the controller's search in its pause | 1.9, 2.0, 1.8 min a sample |
| model | 2 step runs of 24 clocks, 1 comparator run, 1 noise run, 15 model runs of 2^16 clocks | 7.2, 7.6, 7.2 min for the bench, its runs side by side |
| comparator, refdac | 1 each | 1.2 and 0.45 min |
| logic | 20 searches of 131,458 clocks in Icarus, the reset test | 0.4 min for the bench, two runs side by side |
| flow | synthesis, place and route and timing of the controller | 1.4 min, two threads |

The fault stage runs the start-up bench again at three corners under the
planted OTA2 swap, the model bench at three corners under the planted
reference-switch fault, and the logic bench under the planted rounding
wrap. The whole CI run took 218 CPU minutes and 35.3 minutes of wall
time (/usr/bin/time around .ci/run), 26.0 of them in the benches and 8.4 in
the fault stage, at 6.2 cores on average, against aims of 180 CPU minutes
and 40 minutes. The clean-clone run of 1c7d780 had taken 540 CPU minutes
and 88 minutes. The saving comes from the steps below.

| Step | What went | Measured |
|---|---|---|
| Agreement from the modulator bench | six whole-loop runs of 300 clocks a CI run, and three model fits with their noise runs | the agreement bench took 44 CPU minutes a corner (ff19639, tt) |
| Stability bench at the default tolerances | half its CPU, margins within 0.06 deg at ff_hot (benches/stability.sp) | 336 against 672 CPU seconds for the four runs at ff_hot |
| One trim transient a sample | two of three operating points and 9 of 38 clocks a sample | 1.41 against 2.55 CPU minutes a sample at tt |
| Planted OTA2 swap on the start-up row | 12 stability runs of the fault stage, for 3 start-up runs | caught at all three corners, 544 to 641 mV against 20 mV |
| Clock generator of 77 MOS, comparator and DAC of 23 and 22 | 51 of the whole loop's 363 MOS | see below |

The whole loop now has 312 MOS (clock generator 77, comparator 23, DAC 22,
OTA2 48, the core of integrator 1 64 after its fingers are joined, the trim
array 60), and the +0.4 run at tt took 429 time points a clock. The grid
that now reaches past the comparator's decision (Design failures, section
24) added about 5% of Newton iterations. Two aims are not met, and both
stand in signoff/pending:

- A 300-clock run takes 10.0 CPU minutes against 8 (`make typ` alone at
  7feb86a: 22.1 CPU minutes for the bench, 10.0 and 10.1 for its two runs,
  10.2 minutes of wall time; 14.9 before). What remains is PSP103
  evaluation, about 5 us a device and Newton iteration, at about 1,600
  iterations a clock. A 40-clock diagnostic of the modulator deck at tt
  without any breakpoint grid ran through on the new blocks with 12% fewer
  iterations, and on the earlier clock generator it had stopped with
  'timestep too small' after 24 clocks, so the grid is not the cost.
- CI's total CPU, 218 minutes against 180; the 40-minute wall-time aim is
  met. On a machine with two cores one run would take at least 110
  minutes, close to CI's 120-minute limit. Six 300-clock runs a CI run
  (modulator bench) and the 24 trim samples are the largest parts.

## 5. Use

The project needs ngspice, KLayout's Python module, Magic and Netgen (for
the sign-off's extraction and LVS), Python 3 with numpy, scipy, pytest and
matplotlib, and the sign-off command `signoff`, which is installed on the
build machine and runs every bench at every corner. Only a last line reading
SIGNOFF PASS is signed off; SIGNOFF OPEN means that what failed is all in
signoff/pending.

```
make typ      # whole modulator at typical, 300 clocks at +0.4 and -0.4, sinc3 of 64, model beside it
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
of the controller). The typ, corners, model, logic and flow targets also need Icarus
Verilog, Yosys with read_slang and OpenROAD-flow-scripts (FLOW_HOME,
/opt/orfs/flow by default).

## 6. Status

Items not met are listed in signoff/pending, which CI prints: the model's
peak SNDR, not met at any corner on the datasheet's input range and noise
band (79.58 dB at ff_hot is the run's peak, above 0.8 of the reference, on a
2^16-clock record), the planted reference-switch fault, which drives the
model's SNDR far down but aims at that same row, so signoff counts no catch
while the row fails without it, and the two CPU aims of section 4. Design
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
from its extraction (model/model_fit.py). They are listed below.

| Parameter | Block simulation | Fit |
|---|---|---|
| a1, a1_slope, a1_curve, pole1, offset | integrators 1 and 2, reference DAC and comparator load, cal high, code 32, a forced decision pattern that takes x1 through 0, +-0.25 and +-0.5 of the reference with both signs of v (24 clocks) | least squares of the 16 charge steps after 8 settling clocks |
| trim_step | the same at code 0 | offsets at codes 32 and 0 |
| a2, b2, pole2 | x2 of the code-32 run | least squares of its 16 steps |
| comp_offset, comp_hyst | comparator alone, a staircase of 0.1 mV steps from -0.95 to +0.95 mV and back | thresholds up and down |
| noise, flicker | .noise of integrator 1 in its held phases (bhiloop datasheet, section 6) | white floor and 1/f part of the phase-2 summing-node noise, about an eighth low because the trim array leaves the node with Cs1; noise across Cs1 in phase 1 |

The fitted parameters of the clean-clone CI run of commit 7feb86a are
given below, in units of the reference (0.5 V) where no unit is given.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| a1 | 0.24969 | 0.24972 | 0.24965 |
| a1_slope | -5.71e-05 | -0.000109 | -1.63e-05 |
| a1_curve | -1.95e-05 | -0.000178 | -6.01e-05 |
| pole1 | 0.999900 | 0.999896 | 0.999881 |
| a2 | 0.49893 | 0.49884 | 0.49911 |
| b2 | 0.24930 | 0.24926 | 0.24934 |
| pole2 | 0.99946 | 0.99959 | 0.99932 |
| offset at code 32 (mV) | 0.2200 | 0.2327 | 0.2089 |
| trim step (mV per code) | 0.4743 | 0.4741 | 0.4745 |
| comparator offset and hysteresis (mV) | 0, 0 | 0, 0 | 0, 0 |
| white noise per clock (uV rms) | 237.8 | 220.3 | 262.4 |
| 1/f density at 1 kHz (nV/rtHz) | 359 | 321 | 382 |

The largest residual of the integrator fits was 4.7e-5 of the reference a
step. The comparator read no offset or hysteresis at the staircase's 0.1 mV
resolution, as its devices carry no mismatch in these runs.

The model bench (model/model_bench.py) writes the parameters to model.params in
its run folder, then runs a 1015.625 Hz tone (13 cycles in 2^16 clocks, the
coherent tone nearest 1 kHz) for 2^16 clocks after 1024 start-up clocks at
15 amplitudes from -80 to -0.5 dBFS. measure/spectrum.py windows each
record with a 4-term Blackman-Harris window and takes the SNDR over the
10 kHz band, with the bins under the window's DC lobe and the tone's lobe
given the mean of their neighbours, and the bench prints the peak as
sndr_peak_db. The model sets no limit on the OTA outputs, so above the peak
it shows the loop's own overload but not clipping.

The modulator bench (benches/modulator.py) fits the model at its own corner
from the same charge steps and comparator staircase, beside its two
300-clock transistor runs at +0.4 and -0.4 of the reference. It leaves out
the noise run and runs the model with its noise at zero, because the
transistor transients are noiseless, and says so in its output. The model
runs on the same inputs for 300 clocks, both bitstreams are decimated with
the same sinc3 window, and the bench prints the larger difference of the
means as dc_agreement_pct.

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
At -14.70 mV the last trial of the successive approximation, at code 63,
must be rejected, and with bs stuck high for the whole search every window
must count 16384 and the code must end at 0 (review finding D9).

The cases and their results in the clean-clone CI run of commit 7feb86a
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
| m14.70mV | -14.700 | last trial at code 63 rejected, then kept by rounding | 63 | 0.056 | 131458 |
| p15.2mV, p20mV | 15.2, 20.0 | beyond the range | 0 | -0.032, 4.768 | 131458 |
| m15.2mV, m20mV | -15.2, -20.0 | beyond the range | 63 | -0.444, -5.244 | 98658 |
| stuck_high | -1.000 | bs stuck at 1 in start-up | 34 | -0.048 | 131458 |
| stuck_low | 1.000 | bs stuck at 0 in start-up | 30 | 0.048 | 131458 |
| stuck_all | 0 | bs stuck at 1 for the whole search | 0 | -15.232 | 131458 |
| ready_drop | 3.300 | ready low for 50 clocks at edge 20000 | 25 | -0.032 | 131458 after the return |

The planted fault trim_rounding_wrap, which lets the rounding step wrap from
code 63 to 0, gave bench_failures = 15 in the fault stage of the same run,
five failed checks in each of the three cases that end at code 63.

The reset test (rtl/tb/trim_reset_tb.sv, run by the same command) drives rst_n,
ready and bs unknown or at random levels, asserts and releases reset between
clock edges, and samples cal, trim and done bit by bit across ready toggles
and into the first window. It counts unknown output bits
(reset_unknown_outputs) and outputs off cal 1, trim 32 and done 0 in reset
and on the two edges after each release (reset_value_errors). In one case
ready is already high at the release, and the values must hold up to the
first code change on edge 16660. Four deliberate bugs were put into copies
of the controller outside the project and run on these benches: the code-63
guard testing trim instead of the decided bit (4 failed checks), a ones
counter one bit short (5), the cal reset value removed (22 failed checks and
27 value errors) and the reset-release synchroniser removed (2 value errors).

flow/run_flow.py runs the stock OpenROAD-flow-scripts flow of the ihp-sg13g2
platform on the controller (flow/config.mk, 195.3125 ns clock, slow and fast
Liberty corners, a 5% derate in flow/constraint.sdc) through detailed
routing, then times the routed design with OpenSTA one corner at a time with
its extracted parasitics, wire capacitance scaled by 1.12 at the slow corner
and 0.88 at the fast one. A corner fails when OpenSTA reports a loaded net
without parasitics, and the pins over Liberty's slew, capacitance and
fanout limits are counted as figures with rows of the project's own. ready
is bounded by one clock period (set_max_delay -ignore_clock_latency) with no
hold check. The bs input delays are the shortest clock-to-bs delay that the
modulator bench measured at ff_hot and the longest at ss_cold (5.498 and 10.964 ns, set as 5.0 and 11.5 ns). In
the CI run of 7feb86a it routed with no violation, the worst slacks were
174.49 ns (setup) and 0.394 ns (hold) at the slow
corner and 175.09 ns and 0.135 ns at the fast one, and no pin passed a slew, capacitance or fanout limit. The
controller has 67 flip-flops in about 490 cells on a die of 142 by 142 um.
The RTL's uncounted clocks before each window (16) are a choice of the
design: a new code reaches the registered bitstream about five clocks later,
and those clocks would otherwise add a count error about as large as the
0.08 mV budget.
