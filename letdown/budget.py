"""Error budget of letdown-rail: control accuracy against load droop, per corner.

Figures come from the block benches' logs under build/blocks (run them with make blocks first).
The comparator and replica mismatch terms come from the fixed-seed samples of make mismatch where
they were run, and from the kit's mismatch coefficients otherwise; the report says which.
"""

import math
import sys
from pathlib import Path

from letdown import mismatch

CORNERS = ("tt", "slow_cold", "fast_hot")
ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "build" / "blocks"

WINDOW_LOW, WINDOW_HIGH = 1.62, 1.98
STATIC_LOW, STATIC_HIGH = 1.74, 1.86
VREF = 1.2

# DESIGN VALUES
# divider: 38 segments of res_high_po w=1 l=13.6, tapped 25 up
SEGMENTS, TAP = 38, 25
SEGMENT_AREA = 1 * 13.6
# comparator input pair, nfet_01v8 (per side, um)
PAIR_W, PAIR_L = 8.0, 1.0
# follower array, nfet_g5v0d10v5 (um)
MAIN_W, REPLICA_W, FOLLOWER_L = 25000.0, 2780.0, 1.0
# loop amplification of a VG tone larger than one pump step
LOOP_TERM = 1.6
COMPARATOR_FACTOR = 1.5

# KIT MISMATCH
# sigma per device = coefficient / sqrt(W L), models_global of the kit's continuous models
SIGMA_VT_THIN = 3.356e-3
SIGMA_VT_THICK = 8.2e-3
SIGMA_RES_HIGH_PO = 2.06e-2


class BudgetError(Exception):
    pass


def block_figures(bench, corner):
    """The 'name = value' figures that one block bench printed at one corner."""
    log = BLOCKS / bench / corner / "run.log"
    if not log.is_file():
        raise BudgetError(f"{log} is missing: run make blocks first")
    return mismatch.figures(log)


def need(figures, name, where):
    if name not in figures:
        raise BudgetError(f"{where}: no figure {name}")
    return figures[name]


# CONTROL ACCURACY TERMS
# each in volts at VOUT, random ones as 3 sigma

def nominal():
    return VREF * SEGMENTS / TAP


def divider_3sigma(vout):
    ratio = TAP / SEGMENTS
    sigma_segment = SIGMA_RES_HIGH_PO / math.sqrt(SEGMENT_AREA)
    sigma_bottom = sigma_segment / math.sqrt(TAP)
    sigma_top = sigma_segment / math.sqrt(SEGMENTS - TAP)
    return 3 * vout * (1 - ratio) * math.hypot(sigma_bottom, sigma_top)


def comparator_3sigma():
    sigma_pair = math.sqrt(2) * SIGMA_VT_THIN / math.sqrt(PAIR_W * PAIR_L)
    return COMPARATOR_FACTOR * 3 * sigma_pair * SEGMENTS / TAP


def replica_3sigma(gain):
    sigma_main = SIGMA_VT_THICK / math.sqrt(MAIN_W * FOLLOWER_L)
    sigma_replica = SIGMA_VT_THICK / math.sqrt(REPLICA_W * FOLLOWER_L)
    return 3 * gain * math.hypot(sigma_main, sigma_replica)


def simulated_sigma(bench, name):
    """(sigma, sample count) of one figure over the mismatch samples at typical, or None if not run."""
    folder = BLOCKS / bench
    if not any(folder.glob("*_seed*/run.log")):
        return None
    try:
        values = mismatch.samples(folder, name)
        return mismatch.statistics(values)[1], len(values)
    except mismatch.MismatchError as error:
        raise BudgetError(str(error)) from None


def mismatch_terms(gain):
    """The comparator and replica 3 sigma terms at VOUT, each with where it came from."""
    terms = {}
    comparator = simulated_sigma("comparator_offset", "offset_mv")
    if comparator:
        sigma, count = comparator
        terms["comparator offset x1.5"] = (
            COMPARATOR_FACTOR * 3e-3 * sigma * SEGMENTS / TAP, f"simulated, {count} samples at tt")
    else:
        terms["comparator offset x1.5"] = (comparator_3sigma(), "kit coefficients")
    replica = simulated_sigma("replica_offset", "replica_offset_mv")
    if replica:
        sigma, count = replica
        terms["replica against main (mismatch)"] = (3e-3 * sigma, f"simulated, {count} samples at tt")
    else:
        terms["replica against main (mismatch)"] = (replica_3sigma(gain), "kit coefficients")
    return terms


def corner_budget(corner):
    follower = block_figures("follower_core", corner)
    comparator = block_figures("comparator", corner)
    pump = block_figures("pump", corner)
    where = f"{corner}"
    gain = need(follower, "follower_gain", where)
    vout = nominal()
    trips = [need(comparator, name, where) for name in ("error_dc_rising_mv", "error_dc_falling_mv")]
    step = max(abs(need(pump, "step_up_mv", where)), abs(need(pump, "step_down_mv", where))) * 1e-3
    systematic = {
        "reference and kickback": 1e-3 * max(abs(t) for t in trips) * SEGMENTS / TAP,
        "replica against main (density)": 1e-3 * abs(need(follower, "vout_minus_vl_mv", where)),
        "limit cycle and pump step": gain * step,
    }
    sources = {"divider ratio": "kit coefficients"}
    random = {"divider ratio": divider_3sigma(vout)}
    for name, (value, source) in mismatch_terms(gain).items():
        random[name] = value
        sources[name] = source
    control = sum(systematic.values()) + math.sqrt(sum(v * v for v in random.values()))
    droop = 1e-3 * need(follower, "burst_droop_mv", where)
    rise = 1e-3 * need(follower, "burst_rise_mv", where)
    step_droop = 1e-3 * need(follower, "step_droop_mv", where)
    cgd_path = 10 ** (need(follower, "vg_from_vin_db", where) / 20) * gain * LOOP_TERM
    gds_path = 10 ** (-need(follower, "rejection_gds_db", where) / 20)
    return {
        "corner": corner, "nominal": vout, "systematic": systematic, "random": random, "sources": sources,
        "control": control, "droop": droop, "rise": rise, "step_droop": step_droop,
        "worst_low": vout - control - droop, "worst_high": vout + control + rise,
        "worst_step_low": vout - control - step_droop,
        "cgd_path_db": -20 * math.log10(cgd_path), "gds_path_db": -20 * math.log10(gds_path),
        "rejection_db": -20 * math.log10(cgd_path + gds_path),
    }


def report(budgets):
    lines = []
    for b in budgets:
        lines.append(f"{b['corner']}: nominal {b['nominal']:.4f} V")
        for name, value in list(b["systematic"].items()) + list(b["random"].items()):
            kind = f"3 sigma, {b['sources'][name]}" if name in b["random"] else "systematic"
            lines.append(f"  {name:34s} {1e3 * value:7.2f} mV  {kind}")
        lines.append(f"  {'control accuracy':34s} {1e3 * b['control']:7.2f} mV")
        lines.append(f"  {'burst droop (held gate)':34s} {1e3 * b['droop']:7.2f} mV")
        lines.append(f"  worst stack {b['worst_low']:.4f} to {b['worst_high']:.4f} V "
                     f"against {WINDOW_LOW} to {WINDOW_HIGH} V")
        lines.append(f"  {'load step droop (held gate)':34s} {1e3 * b['step_droop']:7.2f} mV")
        lines.append(f"  load step stack {b['worst_step_low']:.4f} V")
        lines.append(f"  rejection paths: Cgd with loop {b['cgd_path_db']:.1f} dB, "
                     f"output conductance {b['gds_path_db']:.1f} dB, in phase {b['rejection_db']:.1f} dB")
    worst = min(budgets, key=lambda b: b["worst_low"] - WINDOW_LOW)
    step = min(budgets, key=lambda b: b["worst_step_low"] - WINDOW_LOW)
    lines.append(f"worst load step stack: {step['corner']}, {step['worst_step_low']:.4f} V, "
                 f"{1e3 * (step['worst_step_low'] - WINDOW_LOW):.1f} mV above the window")
    lines.append(f"worst stack: {worst['corner']}, {worst['worst_low']:.4f} V, "
                 f"{1e3 * (worst['worst_low'] - WINDOW_LOW):.1f} mV above the window")
    return "\n".join(lines)


def main():
    try:
        budgets = [corner_budget(corner) for corner in CORNERS]
    except BudgetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(budgets))
    return 0


if __name__ == "__main__":
    sys.exit(main())
