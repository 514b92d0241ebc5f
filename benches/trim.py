#!/usr/bin/env python3
# ==============================================================================
# trim.py  Offset trim from integrator 1 charge steps, cal high
# ==============================================================================
"""The offset at a code is the mean of integrator 1's charge steps at v = +1
and v = -1, both taken from the same x1 level, divided by the measured gain,
so a charge-transfer error never reads as offset. The sample's offset and
trim step come from codes 32 and 0. The trim controller then searches on the
model carrying those figures, and a third run measures the offset at the
code that it found.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import MeasureError                 # noqa: E402
from measure.waves import read_wrdata            # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from run_bench import run_deck                   # noqa: E402
import controller                                # noqa: E402

CLOCK_S      = 195.3125e-9
CLOCKS       = 12
GROUPS       = (2,)               # clocks 4g..4g+3 carry v = +1, -1, -1, +1
PATTERN      = (+1, -1, -1, +1)
REFERENCE_V  = 0.5
FIRST_CODE   = 32
SECOND_CODE  = 0

DECK = """\
* trim charge step, code {code}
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

* decision pattern in place of the comparator: high in clocks 3, 4, 7, 8, ...
Vv     v_s  0 PULSE(0 {{vdd}} {{3*tclk + 10n}} 1n 1n {{2*tclk - 1n}} {{4*tclk}})
Rv     v_s v 100
Vvb    vb_s 0 PULSE({{vdd}} 0 {{3*tclk + 10n}} 1n 1n {{2*tclk - 1n}} {{4*tclk}})
Rvb    vb_s vb 100

{trim_sources}

Xladder vrefp vrefn vcm vtl vth 0 ladder
Xbias   ibias ib1 ib2 vocm avdd 0 bias
Xclock  clk cal p1 p1b p2 p2b p1e p1eb p2e p2eb p1s p1sb p1c p1cb dvdd 0 clockgen
Xint1 vinp vinn vcm vtl vth l1p l1n x1p x1n vocm ib1
+ p1 p1b p2 p2b p1e p2e p1s p1sb p1c
+ trim5 trim4 trim3 trim2 trim1 trim0 avdd dvdd 0 integrator1
Xint2 x1p x1n l2p l2n x2p x2n vocm ib2 p1 p1b p2 p2b p1e p1eb p2e avdd 0 integrator2
Xdac  v vb p2 vrefp vrefn l1p l1n l2p l2n bs dvdd 0 refdac

* Default tolerances: reltol 1e-4, abstol 1e-11 and vntol 1e-5 gave the same
* offsets within 1 uV at tt (mismatch sample 2) for 1.6 times the CPU.
* noopiter: the operating point starts from gmin stepping. Plain Newton from
* 0 V, then gmin and source stepping, lost it at ss_cold (-40 C, 1.08 V).
.option method=gear rshunt=1e10 noopiter
.control
set wr_singlescale
set wr_vecnames
save v(x1p) v(x1n) v(x2p) v(x2n)
tran 1n {stop} 0 2n
wrdata {data} v(x1p) v(x1n) v(x2p) v(x2n)
.endc
.end
"""


def trim_sources(code):
    return "\n".join(f"Vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else '0'}}}" for bit in range(6))


def offset_at(code, folder):
    """Input-referred offset (V), gain of integrator 1, and the gains of
    integrator 2 from x1 and from the DAC, at one trim code."""
    data = folder / f"trim_code{code}.txt"
    run_deck(folder, f"trim_code{code}", DECK.format(
        code=code, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        trim_sources=trim_sources(code), stop=f"{CLOCKS * CLOCK_S:.6e}", data=data.name))

    waves = read_wrdata(data, ["v(x1p)", "v(x1n)", "v(x2p)", "v(x2n)"])
    instants = (np.arange(CLOCKS) + 0.45) * CLOCK_S
    x1 = np.interp(instants, waves["time"], waves["v(x1p)"] - waves["v(x1n)"])
    x2 = np.interp(instants, waves["time"], waves["v(x2p)"] - waves["v(x2n)"])
    step_plus = np.array([x1[4 * g + 1] - x1[4 * g] for g in GROUPS])
    step_minus = np.array([x1[4 * g + 3] - x1[4 * g + 2] for g in GROUPS])
    gain = float(np.mean(step_minus - step_plus)) / (2 * REFERENCE_V)
    if gain <= 0:
        raise MeasureError(f"integrator 1 gain {gain} at code {code} is not positive")

    # dx2 = d2 + a2*x1 - b2*v over the four steps that end inside the read
    # groups, x in units of the reference
    clocks = np.concatenate([np.arange(4 * g - 1, 4 * g + 3) for g in GROUPS])
    decision = np.array([PATTERN[k % 4] for k in clocks], dtype=float)
    design = np.column_stack([np.ones(len(clocks)), x1[clocks] / REFERENCE_V, -decision])
    (_, a2, b2), _, rank, _ = np.linalg.lstsq(design, (x2[clocks + 1] - x2[clocks]) / REFERENCE_V, rcond=None)
    if rank < 3 or a2 <= 0 or b2 <= 0:
        raise MeasureError(f"integrator 2 fit at code {code} is degenerate (a2 {a2}, b2 {b2})")
    return float(np.mean(step_plus + step_minus)) / 2 / gain, gain, float(a2), float(b2)


def write_model(path, offset, step, gain, a2, b2):
    """The sample's figures for the model; what these runs do not measure is ideal."""
    values = dict(vref=REFERENCE_V, a1=gain, a1_slope=0, a1_curve=0, pole1=1, a2=a2, b2=b2, pole2=1,
                  offset=offset, trim_step=step, comp_offset=0, comp_hyst=0, noise=0, flicker=0,
                  clock_hz=1 / CLOCK_S, seed=1)
    Path(path).write_text("".join(f"{name:<12} {value:.9g}\n" for name, value in values.items()))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    first, gain, a2, b2 = offset_at(FIRST_CODE, folder)
    second, _, _, _ = offset_at(SECOND_CODE, folder)
    step = (first - second) / (FIRST_CODE - SECOND_CODE)
    if step <= 0:
        raise MeasureError(f"trim step {step} V is not positive")

    write_model(folder / "trim_model.params", first, step, gain, a2, b2)
    code, counts = controller.search(folder / "trim_model.params", folder / "controller")
    trimmed, _, _, _ = offset_at(code, folder)

    print("note: the controller searched on the model carrying this sample's offset, trim step and integrator "
          "gains; its leak, comparator offset and noise are zero there, because these runs do not measure them")
    print(f"offset_untrimmed_mv = {abs(first) * 1e3:.4f}")
    print(f"offset_code32_mv = {first * 1e3:.4f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"trim_code = {code}")
    print(f"search_windows = {len(counts)}")
    print(f"offset_trimmed_mv = {abs(trimmed) * 1e3:.4f}")
    print(f"integrator_gain = {gain:.5f}")
    print(f"integrator2_a2 = {a2:.5f}")
    print(f"integrator2_b2 = {b2:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"trim: {error}")
