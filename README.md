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
CIHASH on 2026-12-24 (build/signoff/bhiloop/spec/table.md and values.csv of
that run).

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
ROWS

Every corner's figures and the project's own rows are in the run's table,
which CI prints. The model rows (sndr_peak, model_agreement) and the trim
logic and flow rows have no bench yet and stand in signoff/pending. The trim
controller is not built yet, so the trim bench computes the code from the
charge steps at codes 32 and 0 and checks it with a third charge step, and
says so in its output.

The whole modulator at 0.8 of full scale (review R10, `make corners`, outside
CI) gave the figures below, from `signoff sim crossings/bhiloop.toml
modulator_fs08 --corner CORNER` on commit FSHASH, core extracted.

| Corner | dc_error_pct at +-0.8 | x2_peak_v | power_mw |
|---|---|---|---|
FSROWS

The block benches at the crossed corners (`make crossings`, outside CI) are
recorded in doc/crossings.md.

## 4. CPU and run time

The benches run one ngspice thread each, with one option set written in each
deck. The CPU of one run of each bench at tt is given below, measured with
/usr/bin/time around `signoff sim signoff/bhiloop.toml BENCH --corner tt` on
commit CPUHASH with no other job on the machine except where noted.

| Bench | ngspice runs per corner in CI | CPU per run |
|---|---|---|
CPUROWS

One clean-clone CI run (.ci/run with an empty HOME, 8 cores) took CITOTAL CPU
minutes and CIWALL minutes of wall time, against aims of 180 CPU minutes and
40 minutes. On a machine with two cores the same run would take about
CITWO minutes. Two aims are not met, and both stand in signoff/pending:

- `make typ` (two 300-clock runs at tt, side by side) takes TYPCPU CPU
  minutes a run against 8. Three recorded attempts did not reach it: default
  tolerances with edge breakpoints (from 30 to about 18 CPU minutes), trtol 10
  (9% less), and wider step ceilings and charge tolerance, which changed the
  figures or stopped the run (Design failures, section 4). What remains is
  PSP103 evaluation, about 5 us a device and Newton iteration, for about 360
  MOS and 1,600 to 1,900 iterations a clock; a third of the devices are the
  clock generator's.
- CI's total CPU is over 180 minutes, for the same reason: 14 whole-loop
  runs of 300 clocks or fewer and 24 stability runs of 21 clocks each.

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
bench and flow, the model and logic faults, the datasheet, and the two CPU
aims of section 4. Design failures met so far, with cause and fix, are in
doc/failures.md; the review findings and the tests that cover them are in
doc/design_review.rst.
