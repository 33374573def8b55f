#!/usr/bin/env python3
# Output buffer drive

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loiva import buffer  # noqa: E402
from loiva.waves import read_wrdata  # noqa: E402

TARGET = 6.0e9
STEPS_PER_CYCLE = 100
SETTLE = 14e-9
READ_CYCLES = 24
VTUNE = 0.25
KICK = 0.05
LOAD = "100f"
SAVES = ["v(ckp)", "v(ckn)", "v(inp)", "v(inn)", "i(vsense_p)", "i(vsense_n)", "i(vdd)"]

# Bank code that puts the tank near 6.0 GHz at each process corner with vtune at VTUNE
BANDS = {"tt": 15, "ss": 12, "ff": 15}


def deck(header, netlist, band):
    step = 1 / TARGET / STEPS_PER_CYCLE
    stop = SETTLE + (READ_CYCLES + 2) / (0.95 * TARGET)
    bits = "\n".join(f"vband{bit} band{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(4))
    return f"""* Output buffer driven by the real tank
.include "{header}"
.include "{netlist}"

* supplies, the buffer's own apart so that its power reads alone, and 20 uA into the real bias block
vdd vdd 0 {{vdd}}
vsupply supply 0 {{vdd}}
iref supply iref 20u
ven enable 0 {{vdd}}
xbias iref enable vbn vbp supply 0 loiva_bias

* tank, with the divider input as one more load; the samplers and the injector are left out
* The bank code and vtune are held by DC sources, as the logic and the tuning DAC would hold them.
xcoil outp outn ct 0 loiva_coil
xosc outp outn ct vbp enable supply 0 loiva_osc
xbank outp outn band0 band1 band2 band3 supply 0 loiva_bank
{bits}
xvar outp outn vtune 0 loiva_var
vtune vtune 0 {VTUNE}
xdiv2 outp outn vbn div supply 0 loiva_div2
xw_div div 0 cparasitic c=5f

* buffer, with its input currents sensed
vsense_p outp inp 0
vsense_n outn inn 0
xbuf inp inn vbn ckp ckn vdd 0 loiva_buf

* next stage, 100 fF a side
cload_p ckp 0 {LOAD}
cload_n ckn 0 {LOAD}

* start the tank with a differential kick
.ic v(outp)={{0.45+{KICK}}} v(outn)={{0.45-{KICK}}}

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
        band = BANDS[os.environ["SIGNOFF_PROCESS"]]
    except (KeyError, ValueError) as error:
        sys.exit(f"buf: signoff environment incomplete ({error})")
    for path in (header, netlist):
        if not path.is_file():
            sys.exit(f"buf: missing {path}")

    # Run the transient
    print(f"buf: real tank in band {band} with vtune at {VTUNE} V, supply {vdd} V", flush=True)
    (folder / "buf.sp").write_text(deck(header, netlist, band))
    (folder / "buf.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "buf.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "buf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*Error|interrupted", done.stdout + done.stderr, re.M):
        sys.exit("buf: ngspice failed, see buf.log")

    # Measure over whole cycles after settling
    print("buf: transient done, measuring", flush=True)
    try:
        waves = read_wrdata(folder / "buf.txt", SAVES)
        frequency = buffer.frequency(waves["time"], waves["v(inp)"] - waves["v(inn)"], SETTLE, READ_CYCLES)
        if abs(frequency / TARGET - 1) > 0.05:
            raise ValueError(f"the tank runs at {frequency / 1e9:.3f} GHz, more than 5 % from 6.0 GHz; check BANDS")
        result = {"f_ghz": frequency / 1e9} | buffer.figures(waves, vdd, frequency, SETTLE, READ_CYCLES)
    except ValueError as error:
        sys.exit(f"buf: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
