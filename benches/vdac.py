#!/usr/bin/env python3
# Tuning DAC nonlinearity

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loiva import tank  # noqa: E402


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"vdac: signoff environment incomplete ({error})")
    for path in (header, netlist):
        if not path.is_file():
            sys.exit(f"vdac: missing {path}")

    # sweep every code at the corner's own temperature
    deck = tank.Deck(header, netlist, vdd)
    print("running the DAC transfer", flush=True)
    try:
        log, seconds = tank.run(folder, "transfer", deck.transfer("transfer", None))
        transfer = tank.parse_transfer(log)
        dnl, inl, lsb = tank.nonlinearity(transfer)
    except (tank.SimulationError, ValueError) as error:
        sys.exit(f"vdac: {error}")

    # figures
    worst = int(np.argmax(np.abs(dnl)))
    print(f"dnl_lsb = {abs(dnl[worst]):.4f}")
    print(f"dnl_code = {worst}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"vtune_low_mv = {transfer[0] * 1e3:.3f}")
    print(f"vtune_mid_mv = {transfer[128] * 1e3:.3f}")
    print(f"vtune_high_mv = {transfer[-1] * 1e3:.3f}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
