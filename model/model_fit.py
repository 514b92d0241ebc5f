#!/usr/bin/env python3
# ==============================================================================
# model_fit.py  Model parameters from block simulations
# ==============================================================================
"""Fits the real-number model's parameters at the corner of $SIGNOFF_HEADER.

Block simulations, each on the netlists that signoff supplies:
  steps       integrators 1 and 2 with the reference DAC, cal high, a forced
              decision pattern that walks x1 over five levels, at codes 32 and 0
  comparator  a staircase of differential inputs up and down
  noise       .noise of integrator 1 in its held phase 1 (sampling) and
              phase 2 (transfer) networks, levels from a clocked run
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError                 # noqa: E402
from measure.waves import read_wrdata            # noqa: E402
from run_bench import deck_text, run_deck        # noqa: E402

CLOCK_S     = 195.3125e-9
REFERENCE_V = 0.5
OSR         = 256
BAND_HZ     = 10e3
FLAT_HZ     = 3e6                 # below the phase-2 loop's corner

# Decisions per clock, +1 or -1. Two groups of +,-,-,+ settle the loop near
# mid-scale, then two cycles of -,-,+,+,+,+,-,- take x1 through 0, +-0.25 and
# +-0.5 of the reference with both signs of v, while x2 stays within 1.125.
WARM_UP  = [+1, -1, -1, +1] * 2
CYCLE    = [-1, -1, +1, +1, +1, +1, -1, -1]
PATTERN  = WARM_UP + CYCLE * 2
FIRST    = len(WARM_UP)
CODES    = (32, 0)

# comparator staircase, differential input in volts, one step a clock; the
# steps straddle zero, where a tie would read as one step of hysteresis
STAIR_V  = np.round(np.arange(-0.95e-3, 0.9501e-3, 0.1e-3), 7)
STAIRS   = np.concatenate([STAIR_V, STAIR_V[::-1]])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
STEPS_DECK = """\
* integrator charge steps at code {code}
.include {header}
.include {netlist}
.include {root}/cells/integrator1.spice
.include {root}/cells/integrator2.spice

.param tclk = 195.3125n
.param tedge = 0
.include {root}/benches/edge_steps.inc
Vavdd  avdd 0 {{vdd}}
Vdvdd  dvdd 0 {{vdd}}
Vrefp  vrefp_s 0 0.55
Rrefp  vrefp_s vrefp 20
Vrefn  vrefn_s 0 0.05
Rrefn  vrefn_s vrefn 20
Vin    vin_s 0 0.3
Rinp   vin_s vinp 200
Rinn   vin_s vinn 200
Ibias  avdd ibias 10u
Vclk   clk_s 0 PULSE(0 {{vdd}} 0 1n 1n {{tclk/2 - 1n}} {{tclk}})
Rclk   clk_s clk 100
Vcal   cal 0 {{vdd}}

* forced decisions, changed 10 ns into phase 1 and held through phase 2
Vv     v_s  0 PWL({v_points})
Rv     v_s v 100
Vvb    vb_s 0 PWL({vb_points})
Rvb    vb_s vb 100

{trim_sources}

Xladder vrefp vrefn vcm vtl vth 0 ladder
Xbias   ibias ib1 ib2 vocm avdd 0 bias
Xclock  clk cal p1 p1b p2 p2b p1e p1eb p2e p1s p1sb p1c dvdd 0 clockgen
Xint1 vinp vinn vcm vtl vth l1p l1n x1p x1n vocm ib1
+ p1 p1b p2 p2b p1e p2e p1s p1sb p1c
+ trim5 trim4 trim3 trim2 trim1 trim0 avdd dvdd 0 integrator1
Xint2 x1p x1n l2p l2n x2p x2n vocm ib2 p1 p1b p2 p2b p1e p1eb p2e avdd 0 integrator2
Xdac  v vb p2 p2b vrefp vrefn l1p l1n l2p l2n bs dvdd 0 refdac
Xcomp x2p x2n p1 vc vcb dvdd 0 comparator
Cvc   vc  0 20f
Cvcb  vcb 0 20f

* Default tolerances: reltol 1e-4, abstol 1e-11 and vntol 1e-5 gave the same
* trim offsets within 1 uV at tt (mismatch sample 2) for 1.6 times the CPU.
* noopiter: the operating point starts from gmin stepping. Plain Newton from
* 0 V, then gmin and source stepping, lost it at ss_cold (-40 C, 1.08 V).
.option method=gear rshunt=1e10 noopiter
.control
{control}
.endc
.end
"""

STEPS_CONTROL = """\
set wr_singlescale
set wr_vecnames
save v(x1p) v(x1n) v(x2p) v(x2n)
tran 1n {stop} 0 2n
wrdata {data} v(x1p) v(x1n) v(x2p) v(x2n)"""

COMPARATOR_DECK = """\
* model fit, comparator offset and hysteresis
.include {header}
.include {netlist}

.param tclk = 195.3125n
.param tedge = 0
.include {root}/benches/edge_steps.inc
Vdvdd  dvdd 0 {{vdd}}
Vclk   clk_s 0 PULSE(0 {{vdd}} 0 1n 1n {{tclk/2 - 1n}} {{tclk}})
Rclk   clk_s clk 100

* inputs step during the reset phase, through the second integrator's output
* impedance and load
Vinp   inp_s 0 PWL({p_points})
Vinn   inn_s 0 PWL({n_points})
Rinp   inp_s inp 2k
Rinn   inn_s inn 2k
Cinp   inp 0 1p
Cinn   inn 0 1p

Xcomp inp inn clk v vb dvdd 0 comparator
Cv    v  0 20f
Cvb   vb 0 20f

.option method=gear rshunt=1e10 noopiter
.control
set wr_singlescale
set wr_vecnames
save v(v) v(vb) v(dvdd)
tran 1n {stop} 0 2n
wrdata {data} v(v) v(vb) v(dvdd)
.endc
.end
"""

# The held-phase networks come from the stability deck, whose clocked run
# sets the levels of the nodes that only capacitors reach. Its loop-gain
# sweeps are replaced by two noise sweeps, and its option line by the noise
# deck's own.
STABILITY_OPTIONS = ".option method=gear rshunt=1e10 noopiter"
NOISE_OPTIONS     = ".option method=gear reltol=1e-4 rshunt=1e10 noopiter sparse"
STABILITY_CUT = "  * ----------------------------------------------------------------------------\n  * Loop gains"
NOISE_BLOCK = """\
  * held-phase noise, sparse solver (KLU gives wrong .noise results)
  alter @vinp[acmag] = 1
  if $phase = 1
    noise v(xmod.xint1.r1p, xmod.l1p) vinp dec 20 1k 10g
  else
    noise v(xmod.xint1.s1p, xmod.xint1.s1n) vinp dec 20 1k 10g
  end
  set np2 = $curplot
  setplot previous
  set np1 = $curplot
  set wr_singlescale
  set wr_vecnames
  wrdata noise_ph{$phase}.txt onoise_spectrum
  setplot $np2
  let total = onoise_total
  echo "onoise_total_ph{$phase} = $&total"
  destroy $np1
  destroy $np2
  setplot const
end
.endc
.end
"""


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
def pwl(levels, at, edge=1e-9):
    """Points of a PWL source that holds levels[k] from at(k) to at(k + 1)."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(at(k), levels[k - 1]), (at(k) + edge, levels[k])]
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def trim_sources(code):
    return "\n".join(f"Vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else '0'}}}" for bit in range(6))


def steps_deck(code, pattern, data, trim=None, control=None):
    """Deck of integrators 1 and 2 with the decisions forced to pattern.
    trim and control, when given, replace the trim bit sources and the
    commands of the .control section."""
    high = ["{vdd}" if v > 0 else "0" for v in pattern]
    low = ["0" if v > 0 else "{vdd}" for v in pattern]
    at = lambda k: k * CLOCK_S + 10e-9     # noqa: E731
    if control is None:
        control = STEPS_CONTROL.format(stop=f"{(len(pattern) + 0.6) * CLOCK_S:.6e}", data=data)
    return STEPS_DECK.format(
        code=code, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        v_points=pwl(high, at), vb_points=pwl(low, at),
        trim_sources=trim_sources(code) if trim is None else trim, control=control)


# ------------------------------------------------------------------------------
# Integrator charge steps
# ------------------------------------------------------------------------------
def run_steps(code, folder):
    """x1 and x2 at the middle of phase 1 of every clock, units of the reference."""
    folder.mkdir(parents=True, exist_ok=True)
    data = f"steps_code{code}.txt"
    run_deck(folder, f"steps_code{code}", steps_deck(code, PATTERN, data))
    waves = read_wrdata(folder / data, ["v(x1p)", "v(x1n)", "v(x2p)", "v(x2n)"])
    instants = (np.arange(len(PATTERN) + 1) + 0.45) * CLOCK_S
    x1 = np.interp(instants, waves["time"], waves["v(x1p)"] - waves["v(x1n)"]) / REFERENCE_V
    x2 = np.interp(instants, waves["time"], waves["v(x2p)"] - waves["v(x2n)"]) / REFERENCE_V
    return x1, x2


def fit_integrator1(x1):
    """dx1 = d + p*x1 + (-v)*(g0 + g1*x1 + g2*x1^2), over the read cycles."""
    v = np.array(PATTERN[FIRST:], dtype=float)
    level = x1[FIRST:-1]
    step = np.diff(x1[FIRST:])
    design = np.column_stack([np.ones_like(level), level, -v, -v * level, -v * level**2])
    (d, p, g0, g1, g2), residual, rank, _ = np.linalg.lstsq(design, step, rcond=None)
    if rank < design.shape[1] or g0 <= 0:
        raise MeasureError(f"integrator 1 fit is degenerate (rank {rank}, gain {g0})")
    error = float(np.max(np.abs(design @ (d, p, g0, g1, g2) - step)))
    return dict(a1=g0, a1_slope=g1 / g0, a1_curve=g2 / g0, pole1=1 + p, offset_ref=d / g0,
                fit_error=error, levels=(float(level.min()), float(level.max())))


def fit_integrator2(x1, x2):
    """dx2 = d2 + p2*x2 + a2*x1 - b2*v, over the read cycles."""
    v = np.array(PATTERN[FIRST:], dtype=float)
    step = np.diff(x2[FIRST:])
    design = np.column_stack([np.ones_like(step), x2[FIRST:-1], x1[FIRST:-1], -v])
    (d2, p2, a2, b2), residual, rank, _ = np.linalg.lstsq(design, step, rcond=None)
    # A gain of the wrong sign is kept, so that the model shows what it does
    # to the loop.
    if rank < design.shape[1]:
        raise MeasureError(f"integrator 2 fit is degenerate (rank {rank})")
    error = float(np.max(np.abs(design @ (d2, p2, a2, b2) - step)))
    return dict(a2=a2, b2=b2, pole2=1 + p2, offset2_ref=d2, fit_error=error)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
def run_comparator(folder):
    """Offset and hysteresis in units of the reference, from the staircase."""
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    middle = vdd / 2
    at = lambda k: k * CLOCK_S + 0.75 * CLOCK_S     # noqa: E731
    plus = [f"{middle + step / 2:.7f}" for step in STAIRS]
    minus = [f"{middle - step / 2:.7f}" for step in STAIRS]
    text = COMPARATOR_DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        p_points=pwl(plus, at), n_points=pwl(minus, at),
        stop=f"{(len(STAIRS) + 1.6) * CLOCK_S:.6e}", data="comparator.txt")
    run_deck(folder, "comparator", text)

    # The input of clock k is in place from 0.75 clock before its phase 1 and
    # the latch holds the decision through phase 2.
    waves = read_wrdata(folder / "comparator.txt", ["v(v)", "v(vb)"])
    instants = (np.arange(len(STAIRS)) + 1 + 0.9) * CLOCK_S
    v = np.interp(instants, waves["time"], waves["v(v)"] - waves["v(vb)"])
    if np.any(np.abs(v) < 0.5 * vdd):
        raise MeasureError("comparator latch is not at a full level at a sampling instant")
    return comparator_figures(np.sign(v))


def comparator_figures(decision):
    """Offset and hysteresis (units of the reference) from the staircase's
    decisions, +1 or -1, rising through STAIR_V and then falling."""
    decision = np.asarray(decision)
    if decision.shape != STAIRS.shape or not np.all(np.abs(decision) == 1):
        raise MeasureError(f"expected {STAIRS.size} decisions of +1 or -1")
    rising, falling = decision[:len(STAIR_V)], decision[len(STAIR_V):]
    if rising[0] > 0 or rising[-1] < 0 or falling[0] < 0 or falling[-1] > 0:
        raise MeasureError(f"comparator threshold is outside the staircase (+-{STAIR_V[-1] * 1e3} mV)")
    if np.any(np.diff(rising) < 0) or np.any(np.diff(falling) > 0):
        raise MeasureError("comparator decisions flip more than once along the staircase")

    # a decision flips between the last step below and the first step above
    half = (STAIR_V[1] - STAIR_V[0]) / 2
    threshold_up = STAIR_V[np.argmax(rising > 0)] - half
    threshold_down = STAIR_V[::-1][np.argmax(falling < 0)] + half
    return dict(comp_offset=-(threshold_up + threshold_down) / 2 / REFERENCE_V,
                comp_hyst=(threshold_up - threshold_down) / REFERENCE_V,
                resolution=2 * half / REFERENCE_V)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def run_noise(folder):
    """Output noise of the held phase-1 and phase-2 networks of integrator 1."""
    folder.mkdir(parents=True, exist_ok=True)
    text = deck_text("stability", [(STABILITY_OPTIONS, NOISE_OPTIONS)])
    if text.count(STABILITY_CUT) != 1:
        raise MeasureError("stability.sp has no single loop-gain section to replace")
    text = text.split(STABILITY_CUT)[0] + NOISE_BLOCK
    run_deck(folder, "noise", text)

    log = (folder / "noise.log").read_text()
    totals = {}
    for phase in (1, 2):
        found = re.findall(rf"onoise_total_ph{phase} = ([-+\d.eE]+)", log)
        if len(found) != 1:
            raise MeasureError(f"noise.log: no single onoise_total for phase {phase}")
        spectrum = read_wrdata(folder / f"noise_ph{phase}.txt", ["onoise_spectrum"])
        totals[phase] = (float(found[0]), spectrum["frequency"], spectrum["onoise_spectrum"])
    return totals


def noise_budget(totals):
    """Input-referred noise of integrator 1 from the held-phase sweeps.

    Phase 1: the P-side voltage across Cs1, doubled in power for the
    differential pair, is the charge that Cs1 samples. Phase 2: the
    differential summing-node noise is taken as input-referred; the output
    noise of the phase is not stored. The trim array and r1's wiring leave
    the node with Cs1, so the true figure is about an eighth higher
    (bhiloop datasheet, section 6). The white parts are
    sampled once a clock and fold into the band as 1/OSR of their power. The
    excess over the white floor is 1/f noise, fitted as density^2 = K/f over
    1 kHz to 3 MHz; it is not sampled away, so the model injects it as 1/f.
    """
    sampled_v2 = 2 * totals[1][0] ** 2
    total_v, frequency, density = totals[2]
    # density^2 = white^2 + K/f below the closed loop's corner, fitted with
    # equal weight on every point
    low = (frequency >= 1e3) & (frequency <= FLAT_HZ)
    weight = 1 / density[low] ** 2
    design = np.column_stack([np.ones(low.sum()), 1 / frequency[low]]) * weight[:, None]
    (white2, flicker), *_ = np.linalg.lstsq(design, density[low] ** 2 * weight, rcond=None)
    if white2 <= 0:
        raise MeasureError("phase-2 noise has no white floor below 3 MHz")
    white = float(np.sqrt(white2))
    flicker = float(flicker)
    excess = np.clip(density**2 - white**2, 0, None)
    flicker_sweep_v2 = float(np.sum((excess[1:] + excess[:-1]) / 2 * np.diff(frequency)))
    transfer_v2 = total_v**2 - flicker_sweep_v2
    if transfer_v2 <= 0 or flicker < 0:
        raise MeasureError(f"phase-2 noise does not split into white and 1/f parts ({total_v} V rms)")

    inband = {"sampled": sampled_v2 / OSR, "transfer": transfer_v2 / OSR,
              "flicker": flicker * np.log(BAND_HZ / 1.0)}
    inband_total = sum(inband.values())
    return dict(inband_uv={name: np.sqrt(value) * 1e6 for name, value in inband.items()},
                inband_total_uv=np.sqrt(inband_total) * 1e6,
                per_clock_v=float(np.sqrt(sampled_v2 + transfer_v2)), flicker=flicker,
                flicker_1khz_nv=np.sqrt(flicker / 1e3) * 1e9)


# ------------------------------------------------------------------------------
# Whole fit
# ------------------------------------------------------------------------------
def fit(folder, seed=1, noise=True):
    """Run every block simulation in folder and return the model parameters.

    With noise False the noise run is left out and the model's noise is zero,
    for comparisons with transistor transients, which are noiseless.
    """
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {code: pool.submit(run_steps, code, folder / f"steps{code}") for code in CODES}
        comparator_job = pool.submit(run_comparator, folder / "comparator")
        noise_job = pool.submit(run_noise, folder / "noise") if noise else None
        steps = {code: job.result() for code, job in jobs.items()}
        comparator = comparator_job.result()
        totals = noise_job.result() if noise else None

    first = fit_integrator1(steps[32][0])
    second = fit_integrator1(steps[0][0])
    integrator2 = fit_integrator2(*steps[32])
    trim_step = (first["offset_ref"] - second["offset_ref"]) * REFERENCE_V / (CODES[0] - CODES[1])
    if trim_step <= 0:
        raise MeasureError(f"trim step {trim_step} V is not positive")
    budget = noise_budget(totals) if noise else None

    parameters = dict(
        vref=REFERENCE_V, a1=first["a1"], a1_slope=first["a1_slope"], a1_curve=first["a1_curve"],
        pole1=first["pole1"], a2=integrator2["a2"], b2=integrator2["b2"], pole2=integrator2["pole2"],
        offset=first["offset_ref"] * REFERENCE_V, trim_step=trim_step,
        comp_offset=comparator["comp_offset"], comp_hyst=comparator["comp_hyst"],
        noise=budget["per_clock_v"] if noise else 0.0, flicker=budget["flicker"] if noise else 0.0,
        clock_hz=1 / CLOCK_S, seed=seed)
    details = dict(integrator1=first, integrator1_code0=second, integrator2=integrator2,
                   comparator=comparator, noise=budget)
    return parameters, details


def write_parameters(parameters, path, corner):
    lines = [f"# bhiloop model parameters, fitted at {corner} by model/model_fit.py"]
    lines += [f"{name:<12} {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def report(parameters, details):
    """Figures of the fit, printed as 'name = number'."""
    noise = details["noise"]
    if noise is None:
        print("note: model noise off (no noise run), as the transistor transients it is compared with are noiseless")
    else:
        print("note: noise is an estimate from .noise of integrator 1's held phase-1 and phase-2 networks "
              "(ngspice has no periodic noise analysis), injected as a fixed-seed Gaussian sequence")
    for name in ("a1", "a1_slope", "a1_curve", "pole1", "a2", "b2", "pole2"):
        print(f"fit_{name} = {parameters[name]:.6g}")
    print(f"fit_offset_mv = {parameters['offset'] * 1e3:.4f}")
    print(f"fit_trim_step_mv = {parameters['trim_step'] * 1e3:.4f}")
    print(f"fit_comp_offset_mv = {parameters['comp_offset'] * REFERENCE_V * 1e3:.4f}")
    print(f"fit_comp_hyst_mv = {parameters['comp_hyst'] * REFERENCE_V * 1e3:.4f}")
    print(f"fit_integrator1_residual = {details['integrator1']['fit_error']:.3g}")
    print(f"fit_integrator2_residual = {details['integrator2']['fit_error']:.3g}")
    if noise is None:
        return
    print("note: in-band noise is input-referred over 1 Hz to 10 kHz; sampled and transfer are the white "
          "parts of phases 1 and 2, flicker the 1/f part of phase 2")
    for name, value in noise["inband_uv"].items():
        print(f"noise_{name}_uv = {value:.3f}")
    print(f"noise_inband_uv = {noise['inband_total_uv']:.3f}")
    print(f"noise_white_per_clock_uv = {noise['per_clock_v'] * 1e6:.2f}")
    print(f"noise_flicker_1khz_nv = {noise['flicker_1khz_nv']:.1f}")
