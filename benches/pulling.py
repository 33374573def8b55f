"""Injection pulling beat and comb"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loiva.pulling import adler_phase, measure_pulling, pulled_waveform  # noqa: E402

INJECTION_HZ = 1.0e6
FREE_RUNNING_HZ = 1.1e6
LOCK_HZ = 60e3
DURATION_S = 1.0e-3
SAMPLES_PER_CYCLE = 64


def main():
    print(f"integrating Adler's equation over {DURATION_S * 1e3:g} ms")
    t, theta = adler_phase(
        FREE_RUNNING_HZ - INJECTION_HZ, LOCK_HZ, DURATION_S, SAMPLES_PER_CYCLE * INJECTION_HZ
    )
    print("measuring slips and comb of the pulled waveform")
    result = measure_pulling(t, pulled_waveform(t, theta, INJECTION_HZ), INJECTION_HZ)
    if result.locked:
        print("oscillator locked, no beat to measure", file=sys.stderr)
        return 1
    figures = (result.beat_hz / 1e3, result.comb_step_db)
    if not all(np.isfinite(figures)):
        print("a figure is not finite", file=sys.stderr)
        return 1
    lines = ", ".join(f"{level:.2f}" for level in result.comb_db)
    print(f"comb lines from the main line outward in dB: {lines}")
    print(f"edge line at the injection {result.injection_db:.2f} dB against the main line")
    print(f"beat_khz = {figures[0]:.4f}")
    print(f"comb_step_db = {figures[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
