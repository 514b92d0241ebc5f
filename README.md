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
lines (doc/failures.md, entries 11 and 15). `make layout` draws it and runs
signoff/int1core.toml: the kit's DRC, LVS, capacitance extraction, a transfer
bench on the extraction, and the project's own checks of LU.b and the
wide-metal spacing (layout/rules.py). Every bench of signoff/bhiloop.toml that
holds the core simulates its extraction, with the fingers that Magic splits
joined again by layout/merge_fingers.py (`make extracted`).

![Integrator 1 core](doc/plots/int1core_layout.png)

RESULTS
