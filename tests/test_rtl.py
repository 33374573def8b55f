"""Loiva logic RTL checks."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
SOURCES = ["loiva_logic.sv", "loiva_track.sv", "loiva_sigma_delta.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run_bench(bench, rtl_dir, work):
    """Compile one testbench with Icarus and run it, returning (code, output)."""
    image = work / f"{bench}.vvp"
    compile_cmd = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                   str(BENCHES / f"{bench}.sv")] + [str(rtl_dir / name) for name in SOURCES]
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                            timeout=600)
    output = result.stdout + result.stderr
    for line in output.splitlines():
        print(f"  {bench}: {line}")
    return result.returncode, output


@pytest.mark.parametrize("bench", ["tb_loiva_logic", "tb_loiva_sigma_delta"])
def test_bench_passes(bench, tmp_path):
    code, output = run_bench(bench, RTL, tmp_path)
    assert code == 0, output
    assert f"PASS {bench}" in output
    assert "FAIL" not in output


def test_swapped_direction_fails(tmp_path):
    # The logic bench must catch an integrator that steps the wrong way.
    mutant = tmp_path / "rtl"
    mutant.mkdir()
    for name in SOURCES:
        shutil.copy(RTL / name, mutant / name)
    track = mutant / "loiva_track.sv"
    text = track.read_text()
    assert text.count("end else if (error) begin") == 1
    track.write_text(text.replace("end else if (error) begin", "end else if (!error) begin"))
    code, output = run_bench("tb_loiva_logic", mutant, tmp_path)
    assert code != 0
    assert "PASS" not in output


def test_yosys_synthesis():
    script = ("read_slang " + " ".join(f"rtl/{name}" for name in SOURCES)
              + "; synth -top loiva_logic; stat")
    result = subprocess.run([tool("yosys"), "-p", script], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    stat = result.stdout[result.stdout.rfind("=== loiva_logic ==="):]
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFF\w*", stat, re.M))
    print(f"  yosys: {flops} flip-flops")
    # integrator 19, sigma-delta 11 + 8, samp and quad 2
    assert flops == 40


def test_cosim_wrapper_lint():
    sources = [str(RTL / "loiva_cosim.sv")] + [str(RTL / name) for name in SOURCES]
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module",
                             "loiva_cosim"] + sources, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr


def test_cosim_smoke(tmp_path):
    # Builds the d_cosim library and runs benches/cosim_smoke.sp, about a minute.
    result = subprocess.run(["make", "-C", str(ROOT), "cosim"], capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    spiceinit = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT="/opt/pdk", PDK="ihp-sg13g2")
    environment.pop("SPICE_USERINIT_DIR", None)
    result = subprocess.run([tool("ngspice"), "-b", str(ROOT / "benches" / "cosim_smoke.sp")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True,
                            timeout=600)
    output = result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    for name, value in figures.items():
        print(f"  cosim_smoke: {name} = {value}")
    assert result.returncode == 0, output[-3000:]
    expected = {
        "dac_before_clock": 90,
        "band_read": 10,
        "trim_read": 69,
        "enables_read": 23,
        "steps_down_samp1_quad0": 12,
        "steps_down_samp0_quad1": 12,
        "steps_up_samp1_quad1": 12,
        "steps_up_samp0_quad0": 13,
        "step_errors": 0,
        "dac_low": 89,
        "dac_high": 90,
    }
    for name, value in expected.items():
        assert name in figures, f"{name} missing"
        assert float(figures[name]) == value, f"{name} = {figures[name]}"
