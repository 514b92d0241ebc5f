# Design failures

Each entry gives what failed, its cause and the fix.

## 1. Mid-rail switches open at ss_cold

The first cut of integrator 2 used minimum-length transmission gates on the Cs2
left plates and on the VOCM right-plate switches. The switch table at ss_cold
and 1.08 V (`make tables`, switch_ron_ss_cold.csv) shows such a gate at about
120 kohm near 0.55 V, because the 0.13 um NMOS threshold there is 0.64 V and the
PMOS threshold 0.57 V. x1 and VOCM sit in exactly that band.

Fix: the NMOS of every switch that passes 0.4 to 0.7 V takes a length with a
low threshold (1 um, 37 kohm/sq at 0.6 V against 2.8 Mohm/sq at 0.13 um) and
the PMOS 0.5 um, with widths for the settling time of their capacitor. The
input switches of integrator 1, which pass up to 0.55 V, became 16u/0.5u NMOS
with an 8u/0.5u PMOS.

## 2. No operating point for the clocked benches

The integrator bench stopped at its first time point with every node at NaN.
The summing nodes, the Cs2 plates and the CMFB capacitor nodes have no DC path
in phase 2, so the operating point was singular.

Fix: the clocked benches set `rshunt=1e10`, a 10 Gohm path from every node to
ground. At 0.3 V it leaks 30 pA, which moves a summing node by 6 aC a clock
against 250 fC of signal charge at the smallest step (2.4e-5), and the
summing-node common modes are printed so that a drift would show.

## 3. Clocked benches too slow for CI

With a 0.2 ns print step, ngspice also capped its internal step at 0.2 ns, so
26 clocks of integrator 1 took 2.2 minutes (540 points a clock). The step is
now 1 ns with a 4 ns ceiling and the default relative tolerance. The charge
transfer error moved from 0.042% to 0.043% at tt, and the run takes 230
points a clock.

## 4. Time step collapse in the whole loop

The whole modulator stopped with 'timestep too small' after 8 to 225 clocks,
at random, every time at a switching edge and always naming the node behind
the smallest bench source resistance (avdd behind 0.5 ohm, later vrefp behind
20 ohm). Tighter and looser tolerances, trapezoidal integration, more Newton
iterations and ideal resistors in place of every rppd did not stop it.

Fix, in part: supplies are fed straight from their sources and the step
ceiling is 2 ns. Feeding the reference through 1 mohm instead of 20 ohm let
one ff_hot run go 200 clocks clean, but made operating points fail at ss_cold,
so the 20 ohm stayed. The clocked benches run through run_bench.py, which
starts each run with a relative tolerance of 1e-4, repeats a collapsed run
with a 100 Gohm node shunt (which let a failed ss_cold operating point
converge) and then with a 1 ns ceiling and a 1 Gohm shunt, and prints the
count as sim_repeats. While it was being chased, the clock generator's rppd
delays were replaced by long-channel inverters into the same cmim (1.24 to
1.80 ns of lead, 3.0 to 4.8 ns of non-overlap over corners), and that change
stays.

Cause, found later on a deterministic case (the modulator deck at tt with
KLU, 8.5 clocks) and on a Sparse one: a time step of 0.45 to 0.66 ns crosses
a fast internal phase edge (p1 falling) and Newton diverges in the comparator
latch. The kit's OSDI models have no voltage limiting, so the iterates run to
kilovolts and turn NaN, and every retry starts from that NaN vector. The node
that ngspice names is only the first failing one in netlist order.

Fix: two bench sources that drive nothing (benches/edge_steps.inc) put
breakpoints 1.5 to 7.4 ns after every clk edge, so each internal phase edge
starts with a short step. The repeats and sim_repeats are gone. Every deck
carries one option set, and a collapsed run fails its bench. The sources
must move with the clock generator's delays. Five sources, 0.35 ns apart, replaced
them later (section 18).

## 5. Comparator hysteresis from the latch

With the NAND SR latch wired straight to the StrongARM outputs, the latch state
loaded the two outputs unequally. The resulting hysteresis was over 1 mV and
every decision of the +1 mV and -1 mV bench came out wrong.

Fix: two inverters on each side between the StrongARM and the latch. The
comparator bench gives no wrong decision at ff_hot, tt and ss_cold, and a
1 mV decision within 1.6 ns at ss_cold.

## 6. OTA1 and OTA2 crossover at slow and hot

The stability testbench at the ss corner, 1.08 V and 85 C gave OTA1 a phase-2
crossover of 19.3 MHz against the 25 MHz of the budget (bhiloop architecture,
section 7), and OTA2 15.3 MHz against 15 MHz, measured in the running
modulator (entry 13). The input pairs' gm/ID falls with temperature at a fixed
bias current.

Raising OTA1's whole bias by half reached 26.6 MHz but cost 2.9 dB of DC gain
(63.2 dB at tt, 85 C and 1.08 V, against 66 dB). The input pair and its loads
keep their sizes, so any extra current in the first stage lowers its gm/ID
and its gain together.

Fix: OTA1's first stage keeps its current. The Miller capacitors shrink from
0.44 pF to 0.32 pF, which raises the crossover by the same ratio, and the
second stage runs at 90 uA instead of 60 uA on 60 driver fingers instead of
30, so its output pole moves up with the crossover and its gm/ID rises. The
replica (XMpr5, XMr5) and the cascode bias (XMpcb, Rcb at 43 kohm) follow the
new densities, and the output common-mode reference becomes vp1 (entry 7),
because the loads no longer run at the density of XMpd. OTA2 takes a quarter
more bias current from a wider mirror finger. The worst figures over the four
supply and temperature cases of each corner are given below.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA phase margin | 60 deg min | 70.8 deg | 73.0 deg | 68.7 deg |
| CMFB phase margin | 45 deg min | 94.4 deg | 92.9 deg | 95.1 deg |
| OTA1 crossover | 25 MHz min | 30.1 MHz | 26.8 MHz | 34.1 MHz |
| OTA2 crossover | 15 MHz min | 20.4 MHz | 18.2 MHz | 23.1 MHz |
| OTA1 DC gain | 66 dB min | 67.2 dB | 68.0 dB | 66.3 dB |
| OTA1 output common mode | 10 mV max | 5.7 mV | 7.0 mV | 5.1 mV |
| OTA2 output common mode | 10 mV max | 6.7 mV | 5.9 mV | 7.5 mV |

The tt column leaves out -40 C at 1.32 V, whose run is lost (entry 12). At
tt, 27 C and 1.2 V the analog supply draws 321 uA against 232 uA before, so
the modulator's 0.29 mW rises to about 0.40 mW, over the 0.38 mW budget and
within the 0.6 mW limit. Half-gain output swings at ss, -40 C and 1.08 V moved
from -0.321/+0.333 V to -0.303/+0.340 V (OTA1) and from -0.413/+0.419 V to
-0.401/+0.413 V (OTA2) in a DC sweep of the OTAs alone.

## 7. OTA2 output common mode low

The output CMFB of OTA2 held its outputs 5 to 21 mV below VOCM. The loads XM6
took their reference from XMpd at ib, while the driver XM5 took its current
from the replica XMpr5 into XMr5. XMpr5 sits at avdd less vr1 and XMr5 at vr1,
against avdd/2 for both output devices, so the two references disagreed by a
few percent, more at high supply, and the CMFB can absorb that only as an
output offset of the current error over gm6.

Fix: the output CMFB now refers to vp2, the gate of four XM6 fingers in a
diode that carries what one XM5 finger sinks at vr1. The loads and the driver
share one replica, and only the replica's own drain voltages remain as an
error. OTA1 got the same reference (vp1, with a cascoded NMOS copy) when its
second stage stopped matching XMpd. The outputs now sit 1 to 8 mV above
VOCM at the end of either phase (table in entry 6).

## 8. Repeated time points in ngspice output

The modulator bench at tt failed in its measurement, not its simulation:
ngspice had written three time points within 1e-16 s of a breakpoint, which
print as one value at its 11 digits, and the reader refused any scale that
did not strictly increase.

Fix: the reader keeps repeated scale values and refuses only a scale that
steps back, and its test now checks both.

## 9. Planted CMFB fault voided by an operating point

With the two CMFB control nets of OTA1 swapped, the stability run at ff_hot,
-40 C and 1.32 V lost an operating point in the bisection that followed its
transient. Gmin stepping failed, and source stepping and the transient
operating point then started from the diverged solution and failed too. The
testbench held every common-mode sense node at a fixed level, so each
common-mode loop was open at DC, and about 90 bisection steps solved stages at
high gain or at a rail, the faulted one with its other loop driven the wrong
way. A 1 Tohm shunt on OTA1's refresh nodes let that operating point
converge, which did not make the method sound, and the testbench of entry 13
with the same ties lost operating points without any fault, at tt and 27 C
and at ss and 85 C.

Fix: each sense node is now tied, at DC only, to its control reference plus
its stage's common-mode error, which is what the refresh capacitors hold in
steady state, with offsets that put reference and target on the clocked
run's levels. Every common-mode loop is closed at DC as it is in the circuit,
the bisection is gone, and a run takes 27 operating points instead of about
110. A gain of 30 in these ties sent every operating point to the slow
transient fallback. Under the fault every stability run now finishes and
prints a CMFB margin of 0 deg.

At -40 C the operating points of the modulator still need source stepping,
and four more causes of lost operating points were found and removed, listed
in the table below.

| Seen at | Cause | Fix |
|---|---|---|
| ss_cold, -40 C, 1.08 V | the comparator latch, bistable in every held phase, settled half way or not at all, and a .nodeset guess is forgotten by gmin stepping | v and vb tied high and low at DC, the StrongARM outputs to the matching state in phase 1 |
| ss_cold, -40 C, 1.32 V | a guess that put the StrongARM outputs low fought their phase-2 precharge | no guess on them |
| tt, -40 C, 1.32 V | source stepping scaled the switch controls of the DC ties, which opened half way through its ramp | behavioural switch controls, which it leaves alone |
| ss_cold, -40 C, 1.32 V | the ties opened during the first phase-1 edge and the clocked run stopped at 1.5 ns | first clock edge 4 ns later |

The first operating point at ss_cold was also lost with a relative tolerance
of 1e-3 for the clocked run, so the whole deck keeps 1e-4. The option line
then set rshunt=1e11, under which the ss_cold operating points converged
where 1e10 lost some; entry 16 replaced it with rshunt=1e10 and noopiter,
which every deck now has. The phase-2 loops are measured first, so that their operating point
follows the end of the clocked run, and the loop injections are 1 nA instead
of 1 A.

## 10. Time step collapse again with the core extracted

With the drawn core's extraction in the loop, the -0.4 modulator run at tt
stopped with 'timestep too small' at clock 27, 6.0 ns after the clock edge,
while the comparator latch regenerated. The steps there were already short
(45 ps), about one regeneration time constant of the bare latch (30 to 50 ps
at tt). At that step the latch's Jacobian is nearly singular, and with no
voltage limiting in the kit's models one Newton update ran the nodes to NaN.
The edge breakpoints of entry 4 cannot help inside the regeneration.

Fix: 20 fF of cap_cmim on each latch node, which slows regeneration to 70 to
140 ps. The deterministic case then ran through, and the comparator bench
gives a 1 mV decision in 3.6 ns at ss_cold (40 ns allowed) with no wrong
decision at any corner.

## 11. Direct coupling onto the summing nodes of the drawn core

With the extracted core in the modulator benches, the charge-transfer error of
integrator 1 at tt, 85 C and 1.08 V rose from 0.089% on the schematic to
0.43%, and its small-step error (0.41%) stood far above its large-step error
(0.15%). The extraction put 6.7 fF from each left plate onto its summing node,
22 fF from x1 onto s1 and 2.2 fF from p1sb onto s1p alone.

Cause: under the array the l1 straps ran beside the s1 straps on Metal3, 0.8 um
apart for most of the array width, and the l1 stubs crossed the s1 straps. In
the array the s1 lines on TopMetal2 crossed the Metal5 margin of every Cs1
unit on their way to the upper Ci1 rows, the l1 lines on Metal4 ran up under
the lower Ci1 rows, and every top plate fringed onto the bottom plate of the
unit above and below. Over the input pair p1sb had the lane next to s1p only,
and the single vss spine ran on the p side, where it shielded s1p and not s1n.

Fix, in layout/int1core.py:

- A vss line on TopMetal1 lies in every gap between rows, for which the row
  pitch grew by 1.9 um.
- The upper Ci1 rows reach s1p and s1n through TopMetal1 buses above the
  array, which come down over the dummy columns, so no s1 line crosses the Cs1
  row.
- The Cs1 bottom plates of each side are joined by a Metal3 rail under the Cs1
  row, which leaves through the dummy column on the side of its spine.
- The straps are stacked x1, r1, vss, s1, vss, l1 from the array down, so no
  l1 line crosses an s1 strap and no s1 line crosses an l1 strap.
- Over the input pair the s1 lanes sit between o1a and o1b, with p1sb in the
  last lane, and vss gets a mirrored pair of spines.

The core stays within its area row at 61,196 um2 against 62,000 um2, and
passes DRC and LVS. The extraction (make extracted) gives these couplings onto
the summing nodes, in fF.

| Pair                  | Before       | After         |
|-----------------------|--------------|---------------|
| l1p-s1p, l1n-s1n      | 6.71, 6.73   | 0.093, 0.088  |
| l1n-s1p, l1p-s1n      | 0.255, 0.263 | 0.019, 0.017  |
| vinp-s1p, vinn-s1n    | 0.003, 0.008 | 0.003, 0.002  |
| x1p-s1p, x1n-s1n      | 21.9, 22.0   | 20.9, 20.9    |
| x1n-s1p, x1p-s1n      | 1.43, 1.33   | 1.43, 1.39    |
| r1p-s1p, r1n-s1n      | 46.7, 46.8   | 26.9, 27.0    |
| p1sb-s1p, p1sb-s1n    | 2.15, 0.17   | 0.115, 0.117  |
| p2e-s1p, p2e-s1n      | 0.135, 0.135 | 0.135, 0.135  |
| p1s-s1p, p1s-s1n      | 0.027, 0.035 | 0.028, 0.027  |
| s1n-s1p               | 18.5         | 34.0          |
| vss-s1p, vss-s1n      | 73.7, 73.0   | 172.7, 171.6  |

Of the x1-s1 coupling, 19.4 fF is the fringe of each Ci1 unit's top plate onto
its own bottom plate (1.21 fF for a lone unit in Magic), which every Cs1 unit
has as well. The rest, about 1.5 fF a side, comes from the neighbouring units
and the lines across the row gaps. Shields between the columns would need
about 15 um more width, which the area row does not leave. The integrator
bench at tt (signoff sim signoff/bhiloop.toml integrator --corner tt) now gives
the following errors, in percent, against 0.044 to 0.089 on the schematic.

| Run           | cte    | mid large | mid small | high large | high small | low large | low small |
|---------------|--------|-----------|-----------|------------|------------|-----------|-----------|
| -40 C, 1.08 V | 0.0381 | 0.0349    | 0.0381    | 0.0309     | 0.0374     | 0.0256    | 0.0258    |
| -40 C, 1.32 V | 0.0289 | 0.0265    | 0.0289    | 0.0190     | 0.0272     | 0.0170    | 0.0207    |
| 85 C, 1.08 V  | 0.0597 | 0.0589    | 0.0522    | 0.0597     | 0.0585     | 0.0532    | 0.0479    |
| 85 C, 1.32 V  | 0.0430 | 0.0430    | 0.0391    | 0.0347     | 0.0355     | 0.0340    | 0.0327    |

## 12. make extracted returned the previous netlist

make extracted ran signoff extract on signoff/bhiloop.toml, whose int1core
entry names the merged netlist as its extraction. On a clean build it failed
for want of that file, and after any earlier build it handed back the last
merged netlist instead of extracting the new GDS.

Fix: make extracted now extracts through signoff/int1core.toml, which has no
extracted key, so Magic runs on the current GDS before the fingers are joined.

## 13. Stability testbench loads and levels typed in

The stability testbench built its own networks around OTA1 and OTA2 with
typed copies of the capacitors and levels. OTA1's outputs carried 0.1 pF of
wire where integrator1 has 0.3 pF, and the summing nodes were held at 0.30 V
where the loop sits at 0.32 to 0.37 V at integrator 2. At ff_hot this
overstated OTA1's phase margin by about 2.5 deg of its 4.1 deg.

Fix: the testbench runs the modulator itself (the bhiloop cell with both
integrators, comparator, DAC, clock generator, bias and ladder) for 20 clocks
at zero input, then holds each phase and measures every loop at the levels
that the clocked run reached. Loads and levels follow the cells, and a drawn
int1core reaches the testbench through integrator1. The differential loops
break at new 50 ohm gate resistors in front of each OTA's input pair, as the
common-mode loops break at their control-line resistors, and both resistances
are read from the injection itself at 1 kHz.

## 14. Common-mode margin read as a loop of the wrong sign

With 60 driver fingers, OTA1's first-stage common-mode loop in phase 1 read
0 deg at tt, -40 C and 1.08 V, and again at ss_cold, -40 C and 1.08 V. The
testbench judged the sign at the gain peak and took a peak phase beyond
90 deg either way for a loop of the wrong sign. This loop has two poles below
1 kHz and a zero near 100 kHz, so its gain peaks at 4 kHz near -170 deg, and
it still crosses unity at 7 MHz with 93 deg of margin.

Fix: the sign is judged at the last falling crossover, where a loop of the
wrong sign leads by 0 to 180 deg once its phase is wrapped, and the margin of
each crossing is taken from its wrapped phase.

## 15. No lane for the pair gates after the OTA1 resize

OTA1 gained a 50 ohm rppd in series with each gate of the input pair, so the
gates became nets of their own (inp and inn inside OTA1), and make gds stopped
because the input pair's lane order had no place for them. A first redraw put
the resistors beside the pair. There the summing nodes needed lanes of their
own across half of the pair, and the l1 and input spines ran next to the
summing-node stubs. Over the spine placements that were tried, the extraction
gave 0.14 to 0.69 fF from each l1 onto its summing node, and up to 0.31 fF on
the p side against 0.14 fF on the n side. The sides differed because the lanes
next to each summing-node lane reached over one half of the pair only.

Fix: the resistors sit between the two halves of the input pair, with their
summing-node ends inward under the summing-node spines. Each run of PMOS in the
row has its own well and tie, so the resistors lie on the substrate, and the
pair keeps its mirrored common-centroid order. The gate lanes lie between o1a
and o1b with the short summing-node lane between them, the summing-node spines
start their search at the centre line, and every spine other than vss and the
pair's own keeps 2 um from the summing-node and gate stubs. Rcb shares the
resistor row, which frees the height of its former row, and the 60-finger XM5a
and XM5b fit in one row 139 um wide.

The core passes DRC and LVS at 60,383 um2 against 62,000 um2. The extraction
(make extracted) gives the couplings below, in fF. The gate column holds the
coupling onto the gate behind each summing node's resistor (inn for s1p, inp
for s1n), and the first column repeats the figures of entry 11.

| Pair                  | Entry 11      | Summing node  | Gate         |
|-----------------------|---------------|---------------|--------------|
| l1p-s1p, l1n-s1n      | 0.093, 0.088  | 0.002, 0.002  | 0.052, 0.052 |
| l1n-s1p, l1p-s1n      | 0.019, 0.017  | 0.013, 0.011  | 0, 0         |
| vinp-s1p, vinn-s1n    | 0.003, 0.002  | 0, 0          | 0.003, 0.004 |
| x1p-s1p, x1n-s1n      | 20.9, 20.9    | 20.8, 20.8    | 0, 0         |
| x1n-s1p, x1p-s1n      | 1.43, 1.39    | 1.43, 1.39    | 0, 0         |
| r1p-s1p, r1n-s1n      | 26.9, 27.0    | 25.9, 25.9    | 0, 0         |
| p1sb-s1p, p1sb-s1n    | 0.115, 0.117  | 0.033, 0.033  | 0.092, 0.062 |
| p2e-s1p, p2e-s1n      | 0.135, 0.135  | 0.126, 0.126  | 0, 0         |
| p1s-s1p, p1s-s1n      | 0.028, 0.027  | 0.027, 0.027  | 0, 0         |
| s1n-s1p               | 34.0          | 32.8          | 1.06         |
| vss-s1p, vss-s1n      | 172.7, 171.6  | 173.7, 172.8  | 1.56, 1.38   |

The gate lanes lie at different distances from the p1sb lane, which gives the
uneven p1sb figures. With p1sb in the lane next to the pair instead, both
gates took about 0.24 fF. The integrator bench at tt (signoff sim
signoff/bhiloop.toml integrator --corner tt) on this extraction gives the
following errors, in percent.

| Run           | cte    | mid large | mid small | high large | high small | low large | low small |
|---------------|--------|-----------|-----------|------------|------------|-----------|-----------|
| -40 C, 1.08 V | 0.0339 | 0.0268    | 0.0287    | 0.0256     | 0.0339     | 0.0202    | 0.0216    |
| -40 C, 1.32 V | 0.0181 | 0.0181    | 0.0161    | 0.0117     | 0.0164     | 0.0101    | 0.0118    |
| 85 C, 1.08 V  | 0.0665 | 0.0478    | 0.0477    | 0.0569     | 0.0665     | 0.0506    | 0.0498    |
| 85 C, 1.32 V  | 0.0392 | 0.0355    | 0.0386    | 0.0288     | 0.0392     | 0.0288    | 0.0332    |

## 16. Operating points lost at tt, -40 C and 1.32 V

With rshunt=1e11 the stability run at tt, -40 C and 1.32 V lost its phase-2
operating point: gmin stepping, source stepping and the transient fallback
all failed, and every later sweep of the run failed the same way. With
rshunt=1e10 the first operating point at ss_cold, -40 C and 1.32 V was lost
instead. The whole modulator lost its operating point the same way at
ss_cold (DC at -0.4 and -0.8 of the reference) once OTA1 and OTA2 were
resized. In each case plain Newton from 0 V had diverged first, and gmin and
source stepping started from what it left.

Fix: noopiter in every deck that starts from an operating point (modulator,
startup, integrator, trim, stability, clock generator), so the operating
point starts from gmin stepping. The stability runs at both cases above and
the modulator's operating points at +-0.4 at all three corners then
converged, with rshunt=1e10 in every deck.

## 17. Settling figures that read the loop's common-mode pattern

Two figures that show that the loop has settled read the common-mode pattern
that the conversion itself makes.

- cmfb_settle_clock was the last clock at which either OTA output common mode
  lay more than 1 mV from its mean over the last 40 clocks. In the clean-clone
  CI run of commit 5e0aa8e it read 248 to 296 of 300 clocks at +-0.4 of the
  reference: at a large DC input the x1 and x2 common modes move with the
  differential swing by about 2 mV from clock to clock
  (output_cm_ripple_mv 2.1 to 2.3 in the clean-clone CI run of commit
  8b1642c), so no 1 mV band around one mean holds them.
- stability_settling compared the phase-2 levels of the stability testbench's
  clocked run one clock apart, and read 1.0 to 1.56 mV at 7 of its 12
  conditions in the clean-clone CI run of commit 8b1642c (worst ff_hot,
  -40 C, 1.08 V). A 40-clock run at that condition showed the zero-input
  bitstream repeating every four clocks (x1 differential +125, 0, -124,
  0 mV) and the x1 common mode, held on m2p in phase 2, following it by
  1.5 mV, with every margin within 0.01 deg of the 16-clock run's.

Fix: cmfb_settle_clock is read against the range of each common mode over the
last 100 clocks, widened by 1 mV (22 to 26 in the run of 8b1642c), and that
range is a row of its own, output_cm_ripple (at most 5 mV). The stability
testbench compares each level with the same instant four clocks earlier, one
period of the zero-input pattern. That showed real settling left at ss_cold,
-40 C, 1.32 V: 1.33 mV after 16 clocks, where integrator 2's summing-node
common mode rose from 317 to 323 mV by clock 24 and m2p with it. The clocked
run now lasts 20 clocks, and the figure reads 0.26 to 0.50 mV at ss_cold,
tt and ff_hot at -40 C (signoff sim of the stability bench at those
conditions, core extracted, with the breakpoints of section 4) and 0.27 to
0.56 mV at the crossed corners (Crossed corners, section 3).

## 18. Time step collapses at ff between the edge breakpoints

The modulator run at ff_hot with the DC input at -0.8 of the reference
(modulator_fs08, review R10) stopped with 'timestep too small' at 6.645 us,
clock 34, and the same deck stopped at the same instant when run again. The
last accepted point lay 4.71 ns after the clk edge and the next step of about
0.3 ns crossed the rising edges of p1e and p1 (4.96 and 4.98 ns), with the
comparator deciding 0.3 ns later. The breakpoints of section 4 left a gap from
3.6 to 5.0 ns after each edge, and at ff_hot the phase-1 edges fall inside it.

A third source that filled that gap (breakpoints 0.4 to 0.7 ns apart from 1.5
to 7.4 ns) carried the same deck past the failing instant, at 334 time points
a clock against 289 (clocks 10 to 33). Run at the crossed corners, the
integrator bench then stopped the same way at ff_slow_passives (ff, 85 C,
1.32 V) at 3.615 us, 1.8 ns after a clk edge, where a step grown from the
breakpoint at 1.5 ns crossed the falling p1 edge at about 2.0 ns.

Fix: five sources that drive nothing put a breakpoint every 0.35 ns from 0.7
to 7.35 ns after each clk edge, so no step inside the window where the clock
generator and the comparator switch grows past about 0.2 ns. Both failing
decks then ran through (the integrator deck to 3.75 us, the -0.8 deck to
8 us), at 432 and 397 time points a clock against 374 and 334 before. The
stability testbench, which has its own copy of these sources, got the same
change.

## 19. Held operating point lost under the planted OTA2 swap

Under the planted OTA2 common-mode swap (tests/faults/ota2_cmfb_swap.patch),
the stability bench at ff_hot, 85 C, 1.08 V found no held phase-1 operating
point after the 20-clock run: gmin and source stepping failed, and the run
spent 16 minutes on one core before it ended, so the margin row had no value
there and the fault was not caught. The phase-2 operating point before it had
converged onto a false state that drew 30 mA from avdd. In the clocked run
the swapped loops drive OTA2's outputs to a rail and pump the sense node cm1s
to 1.16 V, above the 1.08 V supply. The bench's common-mode ties are ideal
sources that follow the clocked levels and the stage error, so they set the
sense nodes past the rails and forward-biased the switch junctions on them,
and with the loops turned positive there was no solution to converge on.

Fix: each tie is limited to the supply range, where the circuit's own
junctions hold a sense node. A copy of that faulted run with the limited
ties found both operating points (avdd 259 and 261 uA) and read 0 deg for
OTA2's margins in both phases. In the fault-free circuit the ties sit between
0.3 and 0.8 V and the limit does nothing.

## 20. Time step collapse during the start-up ramp

In the clean-clone CI run of f34e759 the start-up bench at ff_hot (1.32 V,
85 C) stopped with 'timestep too small' at 5.483 us, 14.1 ns after a clk
edge, with the supply at 0.72 V. The same deck had run through in the two
CI runs before, whose breakpoint times differed from it in the last bits
only. The last steps before the stop were 0.47 to 0.55 ns long, and the
comparator was deciding inside them: its reset node fell from 0.73 to
0.23 V and the latch outputs parted. While the supply ramps, every switching
event comes later after the clock edge than at full supply. A run of the
deck to the end of the ramp with a 0.3 ns step ceiling, at tt, ss_cold and
ff_hot, found the clock generator and the comparator switching faster than
1 V/ns up to 33 ns after a clk edge while the supply passed 0.6 to 0.95 V,
and nothing faster than 1 V/ns below 0.6 V. The breakpoints of section 18
end 7.35 ns after each edge, so in the ramp the decisions fell where the
steps had grown back to 0.5 ns.

Fix: the start-up deck carries the same 0.35 ns breakpoint grid on to
35.35 ns after each clk edge while the supply passes 0.4 to 0.9 of its
value (edges 41 to 92 of the 10 us ramp), from pulse sources that stop
after that many edges. The deck then ran through at tt, ss_cold and ff_hot
(signoff sim of the start-up bench, core extracted) with startup_cm_error
6.33, 8.79 and 7.37 mV, against 6.34, 8.77 and 7.38 mV in the CI run of
b69c0d7, for 7.7 to 8.7 CPU minutes a run against 5.5.

The same diagnostic run showed the comparator's output latch switching up
to 9.7 ns after the edge at ss_cold near the end of the ramp (1.055 V). At
ss_cold and 1.08 V the modulator runs take steps of up to 0.2 ns to 8.0 ns
after each edge and up to 0.67 ns from 8.5 to 10 ns, and none of them has
stopped in any CI run; the grid of edge_steps.inc was left at 7.35 ns.

## 21. OTA1 flicker noise over its budget

The plan budgets 2 uV of OTA1 flicker noise in the 10 kHz band and 9.4 uV
in all. The model bench estimates integrator 1's noise from .noise of its
held phase-2 network (the differential summing-node noise, which Cs1 takes
away at the end of the phase) and of its phase-1 sampling network. At
ff_hot the summing-node density is about 370 nV/rtHz at 1 kHz and falls as
1/f to the white floor of about 22 nV/rtHz near 300 kHz, so the 1/f part
alone is 36.7 uV rms over 1 Hz to 10 kHz, against 15.8 uV for the sampled
white noise of phase 2 and 4.6 uV for phase 1 (model bench of the
clean-clone CI run of f223869 at ff_hot, core extracted). The input pair (PMOS, 20 um by 0.5 um a
side) and its loads (NMOS, 3 um by 2 um) were sized for gain, crossover and
summing-node capacitance, and their 1/f noise was never simulated before
the model bench.

With that noise the model's peak SNDR is 80.3 dB at tt, 81.0 dB at ss_cold
and 79.6 dB at ff_hot, against 80 dB. Three attempts are recorded in the
README, section 3. The fix is larger input and load devices in OTA1, or
chopping, and either changes the drawn core, so it was not made here; the
row stands in signoff/pending with its best figure.

The first noise estimate also referred the phase-2 output noise to the
input through the integrator gain. Only the summing node's noise is stored:
Cs1 leaves the node holding Cs1 times that voltage, while the output's own
noise in that phase is gone by the next sample. The output-referred figure
read five times too high.

## 22. Trim offset read before the loop had settled

The trim bench read each code's offset from clocks 8 to 11 of its run, after
two groups of start-up clocks. When the three runs of a sample became one
transient, with codes 32 and 0 read one after the other and code 32 read
again at the end, the groups after the first read could be compared. At tt
(mismatch sample 1) clocks 8 to 11 read 0.7129 mV and the four groups after
them 0.6634, 0.6622, 0.6620 and 0.6617 mV, so the old figure carried about
50 uV of start-up, of either sign and 4 to 80 uV over the 8 samples. A code
change needs no settling group of its own: the group after a change agreed
within 1 uV with a run held at that code, once integrator 1's leak at the
other x1 level was allowed for.

Fix: three groups of start-up at code 32, then the groups of codes 32, 0,
the searched code and 32 again. The repeat at code 32 agreed with the first
read within 5 to 18 uV at tt, within 32 uV at every corner, and the bench
prints the difference.

## 23. Integrator 2 fit on a railed x2

The first run of the one-transient trim bench at ff_hot stopped at mismatch
sample 1 with a degenerate fit of integrator 2 (a2 or b2 not positive). The
fit had moved with the first read group to clocks 12 to 15, and the forced
decision pattern walks x2 to its rail by then in every ff_hot sample and in
some tt samples. A railed OTA2 gives no charge step, so the fit had nothing
to read. Integrator 1's steps are not affected, because Cs2 samples x1
against VOCM and leaves x1 before OTA2 takes the charge.

Fix: integrator 2 is fitted on clocks 8 to 11, as before, where x2 is still
off its rail at every corner and sample. The bench fails when the fit is
degenerate, as it did here.

## 24. Comparator decision beyond the breakpoint grid

The grid of section 18 ended 7.35 ns after each clk edge. Section 20 had
already seen the comparator's output latch switch 9.7 ns after the edge at
ss_cold near the end of the supply ramp (1.055 V), where steps of up to
0.67 ns were taken, and a step of about that length across a latch
decision is what ended the runs of sections 4 and 20. With the clock
generator of 77 MOS, 40-clock runs of the modulator deck (+0.4, core
extracted) read the bitstream switching 6.24 to 6.67 ns after the 50% point
of the rising clk edge at tt, 5.54 to 5.86 ns at ff_hot and 8.10 to
10.44 ns at ss_cold. The spread at ss_cold is the latch's regeneration,
which takes longer the smaller x2 is. No run had stopped there, because the
steps after the grid happened to grow slowly enough.

Fix: three more pulse sources, rising edges only, carry the grid on to
11.55 ns after each rising edge, 1 ns past the latest bitstream change seen
at ss_cold. In the same 40-clock runs this cost 4.7% more Newton iterations
at tt (64,164 against 61,280), and the runs at tt, ss_cold and ff_hot went
through. The modulator bench prints the shortest and longest clock-to-bs
delay at every corner (bs_delay_min_ns, bs_delay_max_ns), so a later delay
shows where the grid must move. In the 300-clock runs of the clean-clone CI
run of 7feb86a, with the comparator's NOR latch, the latest change at
ss_cold was 10.96 ns after the 50% point, 11.46 ns after the source's edge,
so the window now ends 0.1 ns past bs and about 1 ns past the latch's
decision, which bs follows by two inverters. A diagnostic run of the same deck with no
grid at all, on the earlier clock generator, had stopped with 'timestep too
small' at 4.69 us (24 clocks); on the new one it ran 40 clocks with 12%
fewer iterations than with the grid.

## 25. Glitch figure read as a unit slip

The clean-clone CI run of d116bc2 failed the row dac_both_low_drives,
although the bench had printed 0.028 mV at ff_hot against a 100 mV limit.
The sign-off command takes a figure that lies some thousands of times under
its limit for one printed in the wrong unit, and asks for the figure to be
named as printed when it is right. The comparator's glitch figure (0.005 to
0.009 mV) passed in the same run.

Fix: both glitch figures are listed as printed in their benches' entries
(as_printed), with a comment that gives the reason. The limits stay at
100 mV.
