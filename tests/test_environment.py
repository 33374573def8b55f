"""Sign-off environment tests"""

import pytest

from loiva import environment


class Bench(environment.Environment):
    bench = "probe"


def test_environment_read(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    env = Bench()
    assert (env.vdd, env.temp, env.corner, env.folder) == (1.14, 125.0, "tt", tmp_path)
    print("  environment: supply, temperature and folder read, corner tt by default")

    # a missing netlist and a garbled supply end the bench under its name
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nothing.spice"))
    with pytest.raises(SystemExit, match="probe: missing"):
        Bench()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(SystemExit, match="probe: signoff environment incomplete"):
        Bench()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SystemExit, match="probe: signoff environment incomplete"):
        Bench()
    print("  environment: a missing file, a garbled and a missing variable refused")


SCHEMATIC = "* loiva_bank\n.subckt loiva_bank a\n.ends\n* Loiva oscillator core\n\n.subckt loiva_osc outp outn\n.ends\n"
EXTRACTED = "* loiva_osc, extracted by the project\n* loiva_osc\n.subckt loiva_osc outp outn\n.ends\n"


def test_core_source():
    assert environment.core_source(SCHEMATIC) == "schematic"
    assert environment.core_source(EXTRACTED) == "extracted core"
    assert environment.core_source(EXTRACTED + SCHEMATIC.replace("loiva_osc", "loiva_var")) == "extracted core"
    with pytest.raises(ValueError, match="no loiva_osc"):
        environment.core_source(SCHEMATIC.replace("loiva_osc", "loiva_var"))
    print("  environment: the oscillator core read as schematic or extracted; a netlist without it refused")
