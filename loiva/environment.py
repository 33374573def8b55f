"""Sign-off environment of a command bench"""

import os
import re
import sys
from pathlib import Path


class Environment:
    """Header, cell netlist, run folder, supply, temperature and corner that signoff hands a command bench.

    An incomplete environment or a missing file ends the bench with a message under its name.
    """

    bench = "bench"

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        except (KeyError, ValueError) as error:
            sys.exit(f"{self.bench}: signoff environment incomplete ({error})")
        for path in (self.header, self.netlist):
            if not path.is_file():
                sys.exit(f"{self.bench}: missing {path}")

    @property
    def source(self):
        """What the bench simulates of the oscillator core: 'extracted core' or 'schematic'."""
        return core_source(self.netlist.read_text())


def core_source(text):
    """'extracted core' when the netlist's oscillator core is the drawn core's extraction, 'schematic' when it is
    the schematic; a netlist without the oscillator core fails."""
    found = re.search(r"^\.subckt\s+loiva_osc\b", text, re.M | re.I)
    if not found:
        raise ValueError("the netlist has no loiva_osc")
    before = text[:found.start()].rstrip().splitlines()[-2:]
    return "extracted core" if any(re.match(r"\*\s*loiva_osc, extracted", line, re.I) for line in before) else "schematic"
