#!/usr/bin/env python3
# Start-up settling check on a first-order output

import numpy as np

T90_LIMIT_US = 100
WINDOW_US = 10
CHECK_PCT = 0.2
STARTUP_RUNS = 170
RUN_BUDGET_S = 30


def window_mean(tau, start, stop):
    """Mean of 1 - exp(-t/tau) over [start, stop], in units of the final value."""
    return 1 - tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)


def step_pct(tau, length):
    later = window_mean(tau, length - WINDOW_US, length)
    earlier = window_mean(tau, length - 2 * WINDOW_US, length - WINDOW_US)
    return 100 * (later - earlier) / later


def read_t90(tau, length):
    """t90 as the bench reads it, against the mean of the last window."""
    settled = window_mean(tau, length - WINDOW_US, length)
    return -tau * np.log(1 - 0.9 * settled)


def largest_tau(passes):
    """Largest time constant in 1 to 200 us for which passes(tau) holds, by bisection."""
    low, high = 1.0, 200.0
    for _ in range(100):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def largest_passing_tau(length):
    return largest_tau(lambda tau: step_pct(tau, length) <= CHECK_PCT)


def largest_reading_pass(length):
    """Largest time constant whose t90, as read, still meets the row."""
    return largest_tau(lambda tau: read_t90(tau, length) <= T90_LIMIT_US)


def main():
    tau_limit = T90_LIMIT_US / np.log(10)

    # Check the reported case
    print("case: tau = 35 us")
    print(f"  true t90 = {35 * np.log(10):.1f} us")
    print(f"  step between windows at 150 us = {step_pct(35, 150):.3f} %")

    # Find the largest time constant that each run length accepts
    for length in (150, 200, 250):
        tau = largest_passing_tau(length)
        print(f"run of {length} us: largest passing tau = {tau:.1f} us, "
              f"true t90 = {tau * np.log(10):.1f} us")

    # Show the pump that just meets the t90 row
    print(f"pump at the t90 limit: tau = {tau_limit:.2f} us")
    for length in (150, 200, 250):
        settled = window_mean(tau_limit, length - WINDOW_US, length)
        print(f"  run of {length} us: step = {step_pct(tau_limit, length):.3f} %, "
              f"last-window mean = {100 * settled:.2f} % of final, "
              f"t90 read = {read_t90(tau_limit, length):.1f} us")

    # Find where a slow pump passes both the check and the row
    for length in (150, 250):
        tau = min(largest_reading_pass(length), largest_passing_tau(length))
        print(f"run of {length} us: slowest pump passing check and row, tau = {tau:.1f} us, "
              f"true t90 = {tau * np.log(10):.1f} us")

    # Show what a 45 us pump reads without the check
    for length in (150, 200, 250):
        print(f"tau = 45 us, run of {length} us: t90 read = {read_t90(45, length):.1f} us "
              f"against {45 * np.log(10):.1f} us true, step = {step_pct(45, length):.3f} %")

    # Estimate the cost of the longer run
    ratio = 250 / 150
    print(f"CPU time of 250 us against 150 us: {ratio:.2f} x")
    for length in (150, 250):
        minutes = STARTUP_RUNS * RUN_BUDGET_S * length / 150 / 60
        print(f"  {STARTUP_RUNS} start-up runs at {RUN_BUDGET_S} s per 150 us, {length} us: "
              f"{minutes:.0f} CPU minutes")


if __name__ == "__main__":
    main()
