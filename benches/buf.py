#!/usr/bin/env python3
# Output buffer drive

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loiva import buffer  # noqa: E402
from loiva.waves import read_wrdata  # noqa: E402

FREQUENCY = 6.0e9
STEPS_PER_CYCLE = 200
SETTLE = 16e-9
READ_CYCLES = 24
TANK_PEAK = 0.45
COIL = 1.0e-9
QUALITY = 10
LOAD = "100f"
SAVES = ["v(ckp)", "v(ckn)", "v(inp)", "v(inn)", "i(vsense_p)", "i(vsense_n)", "i(vdd)"]


def tank_common_mode(vdd):
    """Tank common mode (V): about 0.43 V at 1.2 V, rising to 0.52 V at the low supply."""
    return 0.52 if vdd < 1.17 else 0.43


def deck(header, netlist, vdd):
    omega = 2 * 3.141592653589793 * FREQUENCY
    shunt = QUALITY * omega * COIL
    capacitor = 2 / (omega**2 * COIL)
    drive = TANK_PEAK / shunt
    step = 1 / FREQUENCY / STEPS_PER_CYCLE
    stop = SETTLE + (READ_CYCLES + 1) / FREQUENCY
    return f"""* Output buffer drive from a tank stand-in
.include "{header}"
.include "{netlist}"

* supply and 20 uA reference into the real bias block
vdd vdd 0 {{vdd}}
iref vdd iref 20u
ven bias_en 0 {{vdd}}
xbias iref bias_en vbn vbp vdd 0 loiva_bias

* tank stand-in: the coil's inductance and loss, the tank capacitance, and the pair's current as a drive
* The sine current into a Q = {QUALITY} tank gives {TANK_PEAK} V peak across it, and the buffer sees the
* tank's own impedance at the fundamental and at every harmonic it draws.
ltank_p tank_p ct {COIL / 2:.6e}
ltank_n tank_n ct {COIL / 2:.6e}
rtank tank_p tank_n {shunt:.6g}
ctank_p tank_p 0 {capacitor:.6e}
ctank_n tank_n 0 {capacitor:.6e}
vct ct 0 {tank_common_mode(vdd)}
idrive tank_n tank_p sin(0 {drive:.6e} {FREQUENCY:.6e})

* buffer, with its input currents sensed
vsense_p tank_p inp 0
vsense_n tank_n inn 0
xbuf inp inn vbn ckp ckn vdd 0 loiva_buf

* next stage, 100 fF a side
cload_p ckp 0 {LOAD}
cload_n ckn 0 {LOAD}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.6e} {stop:.6e} 0 {step:.6e}
rusage traniter tranpoints time
wrdata buf.txt {' '.join(SAVES)}
.endc
.end
"""


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"buf: signoff environment incomplete ({error})")
    for path in (header, netlist):
        if not path.is_file():
            sys.exit(f"buf: missing {path}")

    # Run the transient
    print(f"buf: tank stand-in {TANK_PEAK} V peak at {FREQUENCY / 1e9:.1f} GHz, supply {vdd} V", flush=True)
    (folder / "buf.sp").write_text(deck(header, netlist, vdd))
    (folder / "buf.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "buf.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "buf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "rror" in done.stdout + done.stderr:
        sys.exit("buf: ngspice failed, see buf.log")

    # Measure over whole cycles after settling
    try:
        waves = read_wrdata(folder / "buf.txt", SAVES)
        result = buffer.figures(waves, vdd, FREQUENCY, SETTLE, READ_CYCLES)
    except ValueError as error:
        sys.exit(f"buf: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
