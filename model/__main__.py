"""Model figures with the plan's values"""

import time

from . import linear, runs
from .plan import plan_bands, plan_parameters


def main():
    started = time.process_time()
    print("# model figures from the plan's starting values and made-up band table, "
          "not from a simulation", flush=True)
    parameters = plan_parameters()

    # linear loop
    print(f"crossover_mhz = {linear.crossover_hz(parameters) / 1e6:.4g}")
    print(f"phase_margin_deg = {linear.phase_margin_deg(parameters):.4g}")
    print(f"bandwidth_mhz = {linear.bandwidth_hz(parameters) / 1e6:.4g}")
    print(f"peaking_db = {linear.peaking_db(parameters):.3g}", flush=True)

    # cold start at each end and the middle of the divider range
    for modulus in (20, 25, 30):
        start = runs.cold_start(plan_parameters(modulus=modulus), plan_bands())
        lock = "none" if start.lock_s is None else f"{start.lock_s * 1e6:.4g}"
        print(f"cold_start_us_n{modulus} = {lock}")
        print(f"cold_start_band_n{modulus} = {start.band}", flush=True)

    # relock after 100 us of standby at 1 nA, and from a 10 ns restart
    _, relock = runs.relock_after_standby(plan_parameters(leakage_a=1e-9), plan_bands())
    print(f"standby_relock_us = {relock.relock_s * 1e6:.4g}")
    print(f"standby_lock_bit_us = {relock.lock_s * 1e6:.4g}")
    restart = runs.relock(parameters, 10e-9, 625e6, parameters.preset_v)
    print(f"restart_relock_us = {restart.relock_s * 1e6:.4g}")
    print(f"restart_lock_bit_us = {restart.lock_s * 1e6:.4g}")
    print(f"# done in {time.process_time() - started:.1f} s CPU", flush=True)


if __name__ == "__main__":
    main()
