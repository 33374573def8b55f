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
