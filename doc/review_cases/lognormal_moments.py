#!/usr/bin/env python3
# ------------------------------------------------------------------
# lognormal_moments.py  Case S3, lognormal LVF figures and checks
# ------------------------------------------------------------------
# Run as: python3 lognormal_moments.py
# Delays are in units of the nominal delay, taken as the median of the
# lognormal, as for a delay that is monotonic in symmetric parameters.
import math

import numpy

SIGMA_LOG = 0.29
SEED = 2024
LARGE = 1_000_000
LVF_SAMPLES = 128
TAIL_SAMPLES = 4096
REPEATS = 4000
TAIL_LIMIT = 0.05
LATE_PROBABILITY = 0.99865
EARLY_PROBABILITY = 0.00135


def closed_form(sigma):
    variance = math.exp(sigma ** 2)
    return {
        "late quantile": math.exp(3 * sigma),
        "early quantile": math.exp(-3 * sigma),
        "late sigma": (math.exp(3 * sigma) - 1) / 3,
        "early sigma": (1 - math.exp(-3 * sigma)) / 3,
        "mean shift": math.exp(sigma ** 2 / 2) - 1,
        "std dev": math.sqrt((variance - 1) * variance),
        "skewness": (variance + 2) * math.sqrt(variance - 1),
    }


def sampled(delays):
    centred = delays - delays.mean()
    return {
        "late quantile": numpy.quantile(delays, LATE_PROBABILITY),
        "early quantile": numpy.quantile(delays, EARLY_PROBABILITY),
        "mean shift": delays.mean() - 1,
        "std dev": delays.std(ddof=1),
        "skewness": (centred ** 3).mean() / (centred ** 2).mean() ** 1.5,
    }


# Liberty figures as the plan writes them, from a lognormal fit
def lognormal_fit(delays):
    logs = numpy.log(delays)
    centre = logs.mean()
    sigma = logs.std(ddof=1)
    variance = math.exp(sigma ** 2)
    return {
        "late sigma": (math.exp(centre + 3 * sigma) - 1) / 3,
        "early sigma": (1 - math.exp(centre - 3 * sigma)) / 3,
        "mean shift": math.exp(centre + sigma ** 2 / 2) - 1,
        "std dev": math.exp(centre) * math.sqrt((variance - 1) * variance),
        "skewness": (variance + 2) * math.sqrt(variance - 1),
    }


def tail_check_late(library, reference):
    error = abs(1 + 3 * library["late sigma"] - reference["late quantile"])
    return error / reference["late quantile"] <= TAIL_LIMIT


def tail_check_early(library, reference):
    error = abs(1 - 3 * library["early sigma"] - reference["early quantile"])
    return error / reference["early quantile"] <= TAIL_LIMIT


def main():
    generator = numpy.random.default_rng(SEED)

    # Closed form against a large sample
    exact = closed_form(SIGMA_LOG)
    large = sampled(numpy.exp(SIGMA_LOG * generator.standard_normal(LARGE)))
    print(f"lognormal, sigma of ln(delay) {SIGMA_LOG}, in units of the nominal delay")
    print(f"{'figure':16} {'closed form':>12} {f'{LARGE} samples':>16}")
    for name, figure in exact.items():
        shown = f"{large[name]:16.4f}" if name in large else f"{'':16}"
        print(f"{name:16} {figure:12.4f} {shown}")
    print(f"{'late - 1':16} {exact['late quantile'] - 1:12.4f}"
          f"   symmetric sigma at the same std dev would put it at {3 * exact['std dev']:.4f}")

    # Faulty libraries
    faults = {
        "correct": {},
        "early sigma halved": {"early sigma": exact["early sigma"] / 2},
        "mean shift sign": {"mean shift": -exact["mean shift"]},
        "skewness sign": {"skewness": -exact["skewness"]},
    }

    # Repeated runs: LVF fit from 128 samples, tail reference from 4096
    fits = []
    references = []
    late_passes = 0
    early_passes = 0
    late_passes_own = 0
    for _ in range(REPEATS):
        fit = lognormal_fit(numpy.exp(SIGMA_LOG * generator.standard_normal(LVF_SAMPLES)))
        tail_delays = numpy.exp(SIGMA_LOG * generator.standard_normal(TAIL_SAMPLES))
        reference = sampled(tail_delays)
        fits.append(fit)
        references.append(reference["late quantile"])
        late_passes += tail_check_late(fit, reference)
        early_passes += tail_check_early(fit, reference)
        late_passes_own += tail_check_late(lognormal_fit(tail_delays), reference)

    print()
    print(f"{REPEATS} repeats, LVF fit from {LVF_SAMPLES} samples, tail run of {TAIL_SAMPLES}")
    print(f"late tail check passes on a correct library: {late_passes / REPEATS * 100:.1f} %")
    print(f"same check with the late sigma fitted on the tail run itself: "
          f"{late_passes_own / REPEATS * 100:.1f} %")
    print(f"early tail check, same form and limit: {early_passes / REPEATS * 100:.1f} %")
    fitted_late = numpy.array([1 + 3 * fit["late sigma"] for fit in fits])
    references = numpy.array(references)
    print(f"relative sd of the {TAIL_SAMPLES}-sample {LATE_PROBABILITY} quantile:"
          f" {references.std(ddof=1) / references.mean() * 100:.2f} %")
    print(f"relative sd of nominal plus 3 late sigma from {LVF_SAMPLES} samples:"
          f" {fitted_late.std(ddof=1) / fitted_late.mean() * 100:.2f} %")

    # Spread of each figure over the repeats, and each fault in those units
    print()
    print(f"{'figure':14} {'exact':>8} {'fit mean':>9} {'fit sd':>8}   faults in fit sd")
    for name in ("late sigma", "early sigma", "mean shift", "std dev", "skewness"):
        column = numpy.array([fit[name] for fit in fits])
        spread = column.std(ddof=1)
        shifts = [f"{fault}: {(changes[name] - exact[name]) / spread:+.1f}"
                  for fault, changes in faults.items() if name in changes]
        print(f"{name:14} {exact[name]:8.4f} {column.mean():9.4f} {spread:8.4f}   {', '.join(shifts)}")

    # The plan's checks read only the late sigma and the sample std dev,
    # so every fault leaves their figures unchanged
    print()
    print("figures read by the plan's sigma and tail checks, per library")
    for fault, changes in faults.items():
        library = dict(exact, **changes)
        print(f"  {fault:20} late sigma {library['late sigma']:.4f}"
              f"  early sigma {library['early sigma']:.4f}"
              f"  mean shift {library['mean shift']:+.4f}  skewness {library['skewness']:+.4f}"
              f"  late tail error {abs(1 + 3 * library['late sigma'] - large['late quantile']) / large['late quantile'] * 100:.2f} %"
              f"  early tail error {abs(1 - 3 * library['early sigma'] - large['early quantile']) / large['early quantile'] * 100:.1f} %")


if __name__ == "__main__":
    main()
