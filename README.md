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
the capacitor spread inside each integrator is 4.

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
configuration. All figures come from the clean-clone CI run of commit
4b089b5 on 2026-12-24 (build/signoff/bhiloop/spec/table.md and values.csv of
that run). The runs of b69c0d7 and f34e759, whose circuits are the same, gave
the same figures within the last digit shown, except that the start-up run
of f34e759 at ff_hot stopped (Design failures, section 20).

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| dc_mean_error, +-0.4 of the reference | 1.0 % FS max | 0.0761 | 0.0806 | 0.0753 | schematic, core extracted | modulator |
| analog_power, avdd and dvdd | 0.6 mW max (tt) | 0.395 | - | - | schematic, core extracted | modulator |
| charge_transfer_error, worst of -40/85 C and 1.08/1.32 V | 0.5 % max (stretch 0.2) | 0.0665 | 0.0557 | 0.0818 | schematic, core extracted | integrator |
| ota_phase_margin, worst network and condition | 60 deg min | 67.2 | 69.8 | 64.5 | schematic, core extracted | stability |
| cmfb_phase_margin, worst loop and condition | 45 deg min | 93.9 | 91.1 | 95.3 | schematic, core extracted | stability |
| offset_untrimmed, worst of 8 samples | 15 mV max | 3.82 | 3.82 | 3.76 | schematic, core extracted | trim |
| offset_trimmed, worst of 8 samples | 0.5 mV max | 0.255 | 0.130 | 0.234 | schematic, core extracted | trim |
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

Every corner's figures and the project's own rows are in the run's table,
which CI prints. The model rows (sndr_peak, model_agreement) and the trim
logic and flow rows have no bench yet and stand in signoff/pending. The trim
controller is not built yet, so the trim bench computes the code from the
charge steps at codes 32 and 0 and checks it with a third charge step, and
says so in its output.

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
| trim | 8 samples of 3 runs of 12 clocks | 0.68 min (2.0 min a sample) | 45c6cd7, tt, CI's fault stage beside it |
| clockgen, comparator, refdac (not in CI, no rows) | 1 each | 1.8, 1.8 and 0.9 min | 0e84864, crossed corners |

The fault stage runs the stability bench again at its 12 conditions under the
planted OTA2 swap. The clean-clone CI run of commit 4b089b5 (.ci/run with an
empty HOME, 8 cores, nothing else running) took 311 CPU minutes and 48
minutes of wall time, 40 of them in the transistor benches and 6.4 in the
fault stage, against aims of 180 CPU minutes and 40 minutes. The CPU time of
the same work varies with the machine's load: the run of 45c6cd7 took 230
CPU minutes at 5.2 cores on average, and the runs of f34e759 and 4b089b5 took
301 and 311 at 6.5 to 6.8 cores, with each bench run 8 to 35% longer in
wall time as well. On a machine with two cores a run would take more than
two hours, past CI's 120-minute limit. Two aims are not met, and both stand
in signoff/pending:

- `make typ` (two 300-clock runs at tt, side by side) takes 14.9 CPU
  minutes a run against 8, 15.1 minutes of wall time. Three recorded
  attempts did not reach 8: default tolerances with edge breakpoints (from
  30 to about 18 CPU minutes), trtol 10 (9% less), and wider step ceilings
  and charge tolerance, which changed the figures or stopped the run (Design
  failures, section 4). What remains is PSP103 evaluation, about 5 us a
  device and Newton iteration, for about 360 MOS and 1,600 to 1,900
  iterations a clock; a third of the devices are the clock generator's.
- CI's total CPU and wall time, for the same reason: 6 modulator runs of 300
  clocks, 12 integrator runs, 3 start-up runs, 24 trim samples and 24
  stability runs of the whole loop. The breakpoints that keep Newton out of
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
core, sign it off, plot it), `make signoff` (both configurations). `make
model` is not built yet and fails.

## 6. Status

Items not met or not built yet are listed in signoff/pending, which CI
prints: the real-number model and its rows, the trim controller with its
bench and flow, the model and logic faults, the datasheet, the two CPU aims
of section 4. Design failures met so far, with cause and fix, are
kept in Design failures, and the review findings with the tests that cover
them in bhiloop design review of the plan, section 3; these records and
Crossed corners are in doc/.
