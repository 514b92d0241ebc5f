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

## 2. Results

All figures below come from the schematic (transistors with estimated wire
loads, nothing drawn or extracted yet), from the sign-off run that .ci/run made
on a clean clone on 2026-12-24. In that run the tt modulator measurement
stopped on repeated time points in the ngspice output (doc/failures.md, entry
8); its figures here were read again from the same run's waveforms with the
fixed reader. Every corner's figures are in the run's table
(build/signoff/bhiloop/spec/table.md), which CI prints.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| dc_mean_error, +-0.4 of the reference | 1.0 % FS | 0.080 % | 0.076 % | 0.081 % | modulator |
| analog_power, avdd and dvdd | 0.6 mW | 0.293 mW | 0.225 mW | 0.373 mW | modulator (limit at tt) |
| charge_transfer_error, worst of -40/85 C and 1.08/1.32 V | 0.5 % | 0.068 % | 0.073 % | 0.056 % | integrator |
| ota_phase_margin, worst network and supply | 60 deg | 65.8 deg | 67.4 deg | 64.1 deg | stability |
| cmfb_phase_margin, worst loop | 45 deg | 95.9 deg | 95.0 deg | 96.0 deg | stability |
| offset_untrimmed, worst of 8 samples | 15 mV | 1.73 mV | 1.68 mV | 1.81 mV | trim |
| offset_trimmed, worst of 8 samples | 0.5 mV | 0.22 mV | 0.34 mV | 0.19 mV | trim |
| startup_cm_error, worst OTA | 20 mV | 8.3 mV | 5.4 mV | 16.5 mV | startup |
| startup_bias_error | 2 % | 0.0004 % | 0.0004 % | 0.0004 % | startup |

The modulator bench also prints the clock by which both CMFB loops are within
1 mV (23, 27 and 25 at tt, ss_cold and ff_hot, against the 40-clock start-up
window), the summing-node common modes (0.30 V at integrator 1, 0.32 to
0.33 V at integrator 2) and the overlap of the two DAC drives after the first
decision (0 ns). The trim bench prints the step per code (0.474 to 0.478 mV
at tt against 0.476 mV). The model rows (sndr_peak, model_agreement) and the
trim logic rows have no bench yet.

The CPU time of each bench at one corner, one thread per ngspice run, is given
below. A run that ngspice stops with 'timestep too small' is repeated (see
doc/failures.md, entry 4), which can triple a bench's time.

| Bench | Runs per corner | CPU per run |
|---|---|---|
| modulator (`make typ`) | 2 of 300 clocks, side by side | about 15 min at a relative tolerance of 1e-3, 30 min at 1e-4 |
| startup | 1 of 256 clocks | about 15 to 30 min |
| integrator | 4 of 26 clocks | about 1.5 min |
| trim | 8 samples of 3 runs of 18 clocks | about 1 min a run |
| stability | 4 | about 1 min |
| clockgen, comparator, refdac | 1 each | under 10 s |

`make typ` takes about 15 to 30 minutes of wall time, over the 6-minute aim.

## 3. Use

The project needs ngspice, Python 3 with numpy, scipy and pytest, and the
sign-off command `signoff`, which is installed on the build machine and runs
every bench at every corner. Only a last line reading SIGNOFF PASS is signed
off; SIGNOFF OPEN means that what failed is all in signoff/pending.

```
make typ      # whole modulator at typical, 300 clocks at +0.4 and -0.4, sinc3 of 64
make test     # measurement code tests (pytest); .ci/run calls this
```

Other targets: `make tables` (gm/ID, threshold and switch tables into
build/tables), `make corners` (every bench at every corner), `make mc` (trim
bench with 8 mismatch samples at each corner), `make signoff` (the whole
sign-off). `make model` and `make layout` are not built yet and fail.

## 4. Status

Items not met or not built yet are listed in signoff/pending, which CI
prints. The trim controller is not built yet, so the trim bench computes the
code from the offsets at codes 32 and 0 and checks it with a third charge step,
and says so in its output.
