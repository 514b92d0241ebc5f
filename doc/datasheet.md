# bhiloop datasheet

Second-order switched-capacitor delta-sigma modulator, IHP SG13G2, 1.2 V

## 1. Description

bhiloop is a fully differential second-order delta-sigma modulator with a
one-bit quantizer for the sensor ADC of a 1.2 V microcontroller. It samples
at 5.12 MHz and converts a 10 kHz band (oversampling ratio 256) against a
0.5 V differential reference. A 6-bit capacitive trim cancels the input
offset, and a successive-approximation controller searches its code at
power-up with the inputs shorted.

The loop is a cascade of two delaying integrators with distributed feedback,
x1[n+1] = x1[n] + a1 (u[n] - v[n]) and x2[n+1] = x2[n] + a2 x1[n] - b2 v[n],
with a1 = 1/4, a2 = 1/2 and b2 = 1/4, so that the noise transfer function is
(1 - z^-1)^2. The switched-capacitor network follows the finite-GB method of
"New structure of SC filters with reduced GB effect" (sections 2 and 4).
Integrator 2 samples x1 only while integrator 1 holds, so no OTA output is
connected to another OTA's summing node while that node settles, and the
feedback capacitor owns 0.76 of the first summing node in its transfer phase.
The capacitor spread inside each integrator is 4.

The block diagram is given below. Every block is a SPICE subcircuit on
sg13_lv devices, cap_cmim capacitors and rppd resistors, and the core of
integrator 1 (OTA1, its plate switches, Cs1 and Ci1) is drawn.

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

   bs, clk, rst_n, ready -> trim_search -> cal, trim[5:0], done
```

## 2. Pins

The modulator's pins are listed below. The trim controller's pins are in
section 5.

| Pin | Direction | Description |
|---|---|---|
| avdd | supply | analog supply, 1.08 to 1.32 V |
| dvdd | supply | clock and switch-driver supply, same range |
| vss | ground | common ground |
| vinp, vinn | input | analog input, common mode 0.3 V |
| vrefp, vrefn | input | reference, 0.55 V and 0.05 V |
| ibias | input | bias current, 10 uA into the pin |
| clk | input | clock, 5.12 MHz, 50% duty; phase 1 while high |
| cal | input | high samples VCM on both sides instead of the input |
| trim5 to trim0 | input | trim code, offset binary, 32 is mid-scale |
| bs | output | bitstream, 1 for a decision of +1, valid from the end of phase 1 to the end of phase 2 |

## 3. Operating conditions

The modulator is specified and simulated over the conditions below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, avdd and dvdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock frequency | | 5.12 | | MHz |
| Reference, vrefp - vrefn | | 0.5 | | V |
| Input common mode | | 0.3 | | V |
| Differential input, DC | -0.4 | | 0.4 | of the reference |
| Differential input, sine amplitude | | | 0.8 | of the reference |
| Bias current | | 10 | | uA |

The three corners of the sign-off are tt (typical process, 1.2 V, 27 C),
ss_cold (slow process and passives, 1.08 V, -40 C) and ff_hot (fast process
and passives, 1.32 V, 85 C). Rows marked with conditions also run -40 and
85 C at 1.08 and 1.32 V within each corner.

## 4. Electrical characteristics

The table below gives every row of the specification with its smallest,
typical (tt) and largest figure over the three corners. Source says where a
figure comes from: the model fitted to block simulations, the transistor
netlists with the core of integrator 1 simulated from its extraction ("core
extracted"), or the RTL and the routed controller. Every figure comes from
the clean-clone CI run of commit 7feb86a on 2026-12-25. Min and max are taken over the corners and over the conditions
or samples that each row names, and typ is the worst figure at tt.

| Row | Condition | Min | Typ (tt) | Max | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Peak SNDR, 1 kHz tone | worst corner, at the run's peak amplitude, 2^16 clocks | 79.58 (ff_hot) | 80.08 | 81.09 | 80 min (stretch 86) | dB | model | CI 7feb86a |
| Decimated mean error, DC at +-0.4 | 300 clocks, sinc3 of 64 | 0.0711 | 0.0776 | 0.0818 | 1.0 max | % FS | schematic, core extracted | CI 7feb86a |
| Model against transistor mean | DC at +-0.4 | 0.0408 | 0.0450 | 0.0450 | 0.5 max | % FS | model and schematic, core extracted | CI 7feb86a |
| Charge-transfer error of integrator 1 | -40 and 85 C, 1.08 and 1.32 V | 0.0134 | 0.0652 | 0.0805 | 0.5 max (stretch 0.2) | % | schematic, core extracted | CI 7feb86a |
| Offset after trim, code found by the controller | 8 mismatch samples | 0.0011 | 0.2004 | 0.2156 | 0.5 max | mV | schematic, core extracted | CI 7feb86a |
| Offset before trim | 8 mismatch samples | 0.1562 | 3.7282 | 3.7969 | 15 max | mV | schematic, core extracted | CI 7feb86a |
| OTA phase margin, worst feedback factor | -40 and 85 C, 1.08 and 1.32 V | 64.50 | 67.09 | 78.38 | 60 min | deg | schematic, core extracted | CI 7feb86a |
| CMFB phase margin, worst loop | -40 and 85 C, 1.08 and 1.32 V | 91.15 | 93.95 | 96.42 | 45 min | deg | schematic, core extracted | CI 7feb86a |
| Output common-mode error after a supply ramp | 10 us ramp | 6.88 | 6.88 | 8.64 | 20 max | mV | schematic, core extracted | CI 7feb86a |
| Bias current error after a supply ramp | 10 us ramp | 0.0001 | 0.0001 | 0.0001 | 2 max | % | schematic, core extracted | CI 7feb86a |
| Analog power, avdd and dvdd | tt, 1.2 V only | - | 0.393 | - | 0.6 max | mW | schematic, core extracted | CI 7feb86a |
| Trim logic bench, failed checks | 20 cases | - | 0 | - | 0 max | | RTL on the model | CI 7feb86a |
| Trim logic, unknown outputs and wrong values after reset | | - | 0, 0 | - | 0 max | | RTL | CI 7feb86a |
| Trim logic, routing violations | | - | 0 | - | 0 max | | routed controller | CI 7feb86a |
| Trim logic, setup slack, slow and fast corners | 5% derate | 174.49 | - | 175.09 | 0 min | ns | routed controller, extracted | CI 7feb86a |
| Trim logic, hold slack, slow and fast corners | 5% derate | 0.135 | - | 0.394 | 0 min | ns | routed controller, extracted | CI 7feb86a |
| Trim logic, pins over slew, capacitance and fanout limits | both corners | - | 0 | - | 0 max | | routed controller, extracted | CI 7feb86a |

The peak SNDR row is not met at any corner under the conditions of sections
3 and 6. The peak lies above the 0.8 of the reference that section 3 allows,
the record counts the 1/f noise only from about 250 Hz, and the phase-2
noise leaves out the trim array's share (section 6). The peak amplitude
(sndr_peak_dbfs) of the 7feb86a run is not kept with the project.
`make model` on the benches and model of commit e34788c read the same three
peak SNDRs, each at -1 dBFS (0.89 of the reference) at tt, ss_cold and
ff_hot. The row stands in signoff/pending.

## 5. Trim procedure and controller timing

At power-up the controller trim_search holds cal high, so both sides of
integrator 1 sample VCM, and sets the code to 32. It counts 256 clocks of
start-up once ready (supply and bias valid) is high, and none before, so no
decision taken while the loop powers up enters a count. It then sets each
bit from the most significant down: for each trial code it leaves 16 clocks
for the new code to reach the bitstream and counts the ones of bs over 16384
clocks, and drops the trial bit when the count is above 8192, because a
higher code adds positive offset. Two more windows, at the code found and at
the one above it, keep the code whose count lies nearer 8192. The window
above is skipped at code 63, so the code never passes 63. Then cal falls,
done rises and the code is held. A drop of ready restarts the search.

The controller's ports are given below.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | modulator clock, 5.12 MHz; registers on the rising edge |
| rst_n | input | 1 | reset, active low, asserted asynchronously, released through two flops |
| ready | input | 1 | supply and bias valid, asynchronous, two-flop synchroniser |
| bs | input | 1 | bitstream, registered on the rising edge, which takes the previous decision |
| cal | output | 1 | high from reset to the end of the search |
| trim | output | 6 | trim code, 32 from reset |
| done | output | 1 | high once the code is final |

Its timing, counted in clock edges from the first rising edge that sees ready
high, is given below.

| Item | Value |
|---|---|
| Outputs in reset | cal 1, trim 32, done 0 |
| Start-up clocks, cal high at code 32 | 256 |
| Uncounted clocks before each window | 16 |
| Window | 16384 clocks |
| Windows | 6 of successive approximation, 2 of rounding (none above code 63) |
| cal falls, done rises | edge 131458, 25.7 ms (98658, 19.3 ms, when the code is 63) |
| Clock period in place and route | 195.3125 ns |
| bs input delay after the rising edge, in place and route | 5.0 to 11.5 ns (5.498 ns at ff_hot to 10.964 ns at ss_cold, modulator bench) |

The logic bench runs the controller on the model in Icarus with offsets of
both signs planted near zero, between codes, near each end of the +-15 mV
range and beyond it, with the last trial at code 63 rejected, with bs stuck
during start-up or for the whole search and with a drop of ready. Inside the
range the code left at most 0.242 mV, against 0.318 mV
(half a step and the count error of one window). Beyond it the code ended at
exactly 0 or 63. The cases are listed in the README, section 8. On the
transistors, with each mismatch sample's offset and trim step, the
controller's code left at most 0.216 mV (section 4).

## 6. Noise

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the noise is an estimate from .noise of integrator 1 in its two
held phases, at each corner, with the levels of the floating nodes taken from
a settled clocked run. In phase 1 the voltage across Cs1 is the charge that
Cs1 samples, and in phase 2 the differential summing-node noise is used. The
white parts are sampled once a clock and fold into the band as 1/OSR of their
power. The rest of the phase-2 noise follows 1/f up to about 300 kHz and is
not sampled away. The model adds the white parts as one fixed-seed Gaussian
sequence and the 1/f part as a sum of first-order sections at half-decade
corners from 10 Hz to 1 MHz.

The table below gives these parts over 1 Hz to 10 kHz.

| Part | Basis | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Sampled, phase 1 | noise across Cs1, white, 1/OSR in band | 3.97 | 3.35 | 4.55 | uV rms |
| Transfer, phase 2 | summing-node noise, white, 1/OSR in band | 14.34 | 13.37 | 15.77 | uV rms |
| 1/f, phase 2 | summing-node noise above the white floor, 1 Hz to 10 kHz | 34.48 | 30.77 | 36.66 | uV rms |
| Total | | 37.55 | 33.72 | 40.16 | uV rms |
| 1/f density at 1 kHz | | 359 | 321 | 382 | nV/rtHz |

The phase-2 figures are the summing-node noise. The trim array and the
wiring on Cs1's right plate leave the summing node with Cs1, so the
input-referred phase-2 noise is about an eighth higher than given. The model
injects these figures, so its SNDR reads about 1 dB high.

These figures come from the model bench of the clean-clone CI run of commit
f223869 (schematic with the core extracted).

The budget of the plan was 9.4 uV in all and 2 uV of 1/f noise. The input
pair and loads of OTA1 are too small for a 10 kHz band without chopping
(Design failures, section 21).

## 7. Typical curves

The output spectrum of the model at the peak of its SNDR, at ff_hot, is shown
below.

![Model output spectrum](plots/model_spectrum.png)

Its SNDR against input amplitude, at the same corner, is shown below.

![Model SNDR against amplitude](plots/model_sndr.png)

Integrator 1 settles in phase 2 as shown below, on the transistors with the
core extracted, at typical process, 85 C and 1.08 V.

![Integrator 1 settling](plots/integrator_settling.png)

The drawn core of integrator 1 is shown below.

![Integrator 1 core layout](plots/int1core_layout.png)

The spectrum and SNDR curves were drawn by benches/model_spectra.py in the
model bench of the CI run of commit f223869 at ff_hot, and the settling curve
by benches/datasheet_plots.py from that run's integrator bench. The layout
plot was drawn by layout/plot_layout.py from the core's GDS.
