#!/usr/bin/env python3
# Band coverage bench of the drawn core

import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loiva import environment, tank  # noqa: E402

SPEC = importlib.util.spec_from_file_location("osc_bench", ROOT / "benches" / "osc.py")
osc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(osc)

TARGET = (5.85e9, 6.15e9)
# The coil stays a pi model, and the varactor, DAC, bias and the tank's loads stay outside the drawn core.
UNDRAWN = ("loiva_coil", "loiva_var", "loiva_vdac", "loiva_bias", "loiva_inj", "loiva_div2", "loiva_sampler",
           "loiva_buf")
BANDS = 16
DAC_ENDS = (0, tank.CODES - 1)


class Environment(environment.Environment):
    bench = "cover"


def cover_figures(low, high, target=TARGET):
    """Coverage margin and smallest overlap (Hz) from each band's frequency at the DAC's low and high ends.

    The margin is the smaller of target[0] less the lowest frequency of any band and the highest frequency of any
    band less target[1]; both are positive when the bands reach past the target range at both ends.
    """
    low, high = np.asarray(low, float), np.asarray(high, float)
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("a band frequency is missing")
    _, overlap, _ = tank.band_table(low, high)
    margin = min(target[0] - low.min(), high.max() - target[1])
    return float(margin), float(overlap.min())


def with_undrawn(netlist, folder, blocks=UNDRAWN):
    """The drawn cells' netlist followed by the schematics of the blocks outside the drawn core, as one file."""
    text = netlist.read_text()
    for block in blocks:
        if re.search(rf"^\s*\.subckt\s+{block}\b", text, re.M | re.I):
            raise ValueError(f"{block} is in the drawn cells' netlist already")
        text += "\n" + (ROOT / "circuits" / f"{block}.sp").read_text()
    path = folder / "cells_with_undrawn.spice"
    path.write_text(text)
    return path


def main():
    env = Environment()
    deck = tank.Deck(env.header, with_undrawn(env.netlist, env.folder), env.vdd, reduced=True)
    low_code, high_code = DAC_ENDS

    # tuning voltage at both DAC ends
    transfer, cpu = osc.transfer_at(env, deck, env.temp, DAC_ENDS)
    if not transfer[high_code] > transfer[low_code]:
        raise ValueError("vtune does not rise with the DAC code")
    print(f"vtune {transfer[low_code] * 1e3:.1f} mV at code {low_code}, {transfer[high_code] * 1e3:.1f} mV at code "
          f"{high_code}", flush=True)

    # every band at both DAC ends, read as the osc bench reads them
    sweep = osc.Sweep(env, deck, env.temp, transfer)
    sweep.settle(sweep.case(0, low_code))
    table = osc.band_chains(sweep, range(BANDS), (low_code,))
    osc.up_chains(sweep, table, range(BANDS), DAC_ENDS)
    low = np.array([table[(band, low_code)] for band in range(BANDS)])
    high = np.array([table[(band, high_code)] for band in range(BANDS)])
    margin, overlap = cover_figures(low, high)

    # figures
    print(f"margin_mhz = {margin / 1e6:.2f}")
    print(f"overlap_min_mhz = {overlap / 1e6:.2f}")
    print(f"f_low_ghz = {low.min() / 1e9:.5f}")
    print(f"f_high_ghz = {high.max() / 1e9:.5f}")
    for band in range(BANDS):
        print(f"band{band}_low_mhz = {low[band] / 1e6:.3f}")
        print(f"band{band}_high_mhz = {high[band] / 1e6:.3f}")
    cpu += sweep.cpu
    print(f"runs = {sweep.runs}")
    print(f"time_points = {sweep.points}")
    print(f"cpu_s = {cpu:.0f}")
    if not math.isfinite(margin):
        raise ValueError("the coverage margin is not finite")


if __name__ == "__main__":
    try:
        main()
    except (tank.SimulationError, ValueError) as error:
        sys.exit(f"cover: {error}")
