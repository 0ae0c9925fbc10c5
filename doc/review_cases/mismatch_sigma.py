#!/usr/bin/env python3
# ------------------------------------------------------------------
# mismatch_sigma.py  Case S2, delay sigma by kit mismatch term
# ------------------------------------------------------------------
# Run as: PDK_ROOT=<kit parent> python3 mismatch_sigma.py <scratch folder>
# The scratch folder must lie outside the repository. Each set of samples
# is one ngspice run beside a copy of the kit's .spiceinit.
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from spice_case import CaseError, render, run_deck, values

CORNERS = {
    "tt_1p20V_25C": {"supply": 1.2, "temp": 25, "slew": 0.0966e-9,
                     "step": 1e-12, "stop": 0.6e-9, "edge_start": 0.1e-9},
    "tt_0p40V_m40C": {"supply": 0.4, "temp": -40, "slew": 1.263e-9,
                      "step": 0.25e-9, "stop": 250e-9, "edge_start": 1e-9},
}
LOAD = 10e-15
SEED = 11
SAMPLES = 128
WORKERS = 3
TERMS = ("delvto", "factuo", "dw", "dl")

# Sets of terms kept on; every other term has its kit spread set to zero
SETS = [
    ("kit, all four terms", TERMS),
    ("threshold only", ("delvto",)),
    ("mobility only", ("factuo",)),
    ("width only", ("dw",)),
    ("length only", ("dl",)),
]


def terms_off(kept):
    lines = []
    for device in ("nmos", "pmos"):
        for term in TERMS:
            if term not in kept:
                lines.append(f".param sg13g2_lv_{device}_{term}_mm = 0")
    return "\n".join(lines)


def run_set(scratch, corner, name, kept, samples, step):
    tag = name.split(",")[0].replace(" ", "_")
    folder = Path(scratch) / f"{corner['name']}_{tag}_{samples}_{step * 1e15:g}fs"
    text = render("nor3_mismatch.sp", {
        "terms_off": terms_off(kept),
        "temp": corner["temp"],
        "supply": corner["supply"],
        "edge_start": f"{corner['edge_start']:g}",
        "edge_end": f"{corner['edge_start'] + corner['slew'] / 0.6:g}",
        "load": f"{LOAD:g}",
        "seed": SEED,
        "samples": samples,
        "step": f"{step:g}",
        "stop": f"{corner['stop']:g}",
        "threshold": 0.5 * corner["supply"],
    })
    output = run_deck(folder, "nor3_mismatch.sp", text)
    origin = str(folder)
    figures = {
        "delay": values(output, "delay", origin),
        "n_delvto": values(output, "@n.x1.xn0.nsg13_lv_nmos[delvto]", origin),
        "n_factuo": values(output, "@n.x1.xn0.nsg13_lv_nmos[factuo]", origin),
        "n_w": values(output, "@n.x1.xn0.nsg13_lv_nmos[w]", origin),
        "n_l": values(output, "@n.x1.xn0.nsg13_lv_nmos[l]", origin),
        "p_delvto": values(output, "@n.x1.xp0.nsg13_lv_pmos[delvto]", origin),
    }
    for key, column in figures.items():
        if len(column) != samples:
            raise CaseError(f"{origin}: {len(column)} values of {key} for {samples} samples")
    return {key: numpy.array(column) for key, column in figures.items()}


# Quantiles by integrating the density on a fine grid, to avoid a
# dependency that the project does not otherwise need
def quantile_from_density(log_density, upper, probability, points=2_000_001):
    x = numpy.linspace(0.0, upper, points)[1:]
    density = numpy.exp(log_density(x))
    cumulative = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (density[1:] + density[:-1])
                                                         * numpy.diff(x))))
    cumulative /= cumulative[-1]
    return float(numpy.interp(probability, cumulative, x))


def chi_square_quantile(probability, freedom):
    half = freedom / 2.0

    def log_density(x):
        return (half - 1) * numpy.log(x) - x / 2 - math.lgamma(half) - half * math.log(2)

    return quantile_from_density(log_density, freedom + 40 * math.sqrt(2 * freedom), probability)


def f_quantile(probability, first, second):
    log_beta = math.lgamma(first / 2) + math.lgamma(second / 2) - math.lgamma((first + second) / 2)

    def log_density(x):
        return (0.5 * first * math.log(first / second) + (first / 2 - 1) * numpy.log(x)
                - 0.5 * (first + second) * numpy.log1p(first * x / second) - log_beta)

    return quantile_from_density(log_density, 20.0, probability)


def combined_ratio(threshold, others, threshold_scale, other_scale):
    other_variance = sum((sigma * other_scale) ** 2 for sigma in others)
    return math.sqrt(1 + other_variance / (threshold * threshold_scale) ** 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("scratch")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt_1p20V_25C")
    parser.add_argument("--load", type=float, help="load in fF instead of 10 fF")
    parser.add_argument("--slew", type=float, help="input slew in ns instead of the corner's")
    arguments = parser.parse_args()
    scratch = arguments.scratch
    corner = dict(CORNERS[arguments.corner], name=arguments.corner)
    if arguments.slew is not None:
        corner["slew"] = arguments.slew * 1e-9
    global LOAD
    if arguments.load is not None:
        LOAD = arguments.load * 1e-15
    step = corner["step"]
    print(f"{corner['name']}, sg13g2_nor3_2 A to Y fall, slew {corner['slew'] * 1e9:g} ns,"
          f" load {LOAD * 1e15:g} fF, seed {SEED}")

    # Nominal delay and its step check, all terms off
    nominal = [run_set(scratch, corner, "nominal", (), 1, size)["delay"][0]
               for size in (step, step / 2)]
    print(f"nominal delay {nominal[1] * 1e12:.4f} ps, step halving moves it "
          f"{abs(nominal[1] - nominal[0]) / nominal[1] * 100:.3f} %")

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(
            lambda entry: run_set(scratch, corner, entry[0], entry[1], SAMPLES, step), SETS))

    freedom = SAMPLES - 1
    low = math.sqrt(freedom / chi_square_quantile(0.975, freedom))
    high = math.sqrt(freedom / chi_square_quantile(0.025, freedom))
    print(f"chi-square 95% interval of one sigma from {SAMPLES} samples: {low:.4f} s to {high:.4f} s")

    # Per-set sigma and the spreads of one device, to show which terms are on
    print()
    print(f"{'set':22} {'mean ps':>9} {'sigma ps':>9} {'interval ps':>16}"
          f" {'XN0 dVt mV':>10} {'XN0 uo %':>8} {'XN0 dW nm':>9} {'XN0 dL nm':>9} {'XP0 dVt mV':>10}")
    for (name, _), figures in zip(SETS, results):
        delay = figures["delay"]
        sigma = delay.std(ddof=1)
        print(f"{name:22} {delay.mean() * 1e12:9.3f} {sigma * 1e12:9.4f}"
              f" {sigma * low * 1e12:7.4f} to {sigma * high * 1e12:6.4f}"
              f" {figures['n_delvto'].std(ddof=1) * 1e3:10.3f}"
              f" {figures['n_factuo'].std(ddof=1) * 1e2:8.3f}"
              f" {figures['n_w'].std(ddof=1) * 1e9:9.3f}"
              f" {figures['n_l'].std(ddof=1) * 1e9:9.3f}"
              f" {figures['p_delvto'].std(ddof=1) * 1e3:10.3f}")

    # Ratio of the kit sigma to the threshold-only sigma
    full = results[0]["delay"].std(ddof=1)
    threshold = results[1]["delay"].std(ddof=1)
    ratio = full / threshold
    f_high = f_quantile(0.975, freedom, freedom)
    f_low = f_quantile(0.025, freedom, freedom)
    print()
    print(f"ratio kit / threshold only {ratio:.4f}, 95% interval {ratio / math.sqrt(f_high):.4f}"
          f" to {ratio / math.sqrt(f_low):.4f} (F with {freedom} and {freedom} degrees)")
    same_draws = numpy.allclose(results[0]["n_delvto"], results[1]["n_delvto"])
    print(f"threshold draws equal in both sets: {same_draws}")
    correlation = numpy.corrcoef(results[0]["delay"], results[1]["delay"])[0, 1]
    print(f"correlation of the two sets' delays, sample by sample: {correlation:.3f}")
    variance_sum = sum(result["delay"].var(ddof=1) for result in results[1:])
    print(f"sum of single-term variances over kit variance: "
          f"{variance_sum / results[0]['delay'].var(ddof=1):.3f}")

    # Share added by the three other terms, from the single-term sets, with
    # bounds from the ends of each sigma's own interval
    others = [result["delay"].std(ddof=1) for result in results[2:]]
    central = combined_ratio(threshold, others, 1, 1)
    lower = combined_ratio(threshold, others, high, low)
    upper = combined_ratio(threshold, others, low, high)
    print(f"sigma with all terms over threshold only, from single-term sets: {central:.4f}"
          f" (bounds {lower:.4f} to {upper:.4f})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CaseError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
