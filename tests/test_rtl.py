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
SOURCES = ["loiva_logic.sv", "loiva_sequencer.sv", "loiva_edge_counter.sv", "loiva_trim_search.sv",
           "loiva_lock_detect.sv", "loiva_track.sv", "loiva_sigma_delta.sv"]
CONTROL = ["loiva_control.sv", "loiva_apb.sv", *SOURCES]
UNIT_BENCHES = {
    "tb_loiva_logic": SOURCES,
    "tb_loiva_sigma_delta": ["loiva_sigma_delta.sv"],
    "tb_loiva_edge_counter": ["loiva_edge_counter.sv"],
    "tb_loiva_trim_search": ["loiva_trim_search.sv"],
    "tb_loiva_lock_detect": ["loiva_lock_detect.sv"],
    "tb_loiva_cosim": ["loiva_cosim.sv", *SOURCES],
    "tb_loiva_apb": ["loiva_apb.sv"],
}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run_bench(bench, rtl_dir, work, sources, extra=()):
    """Compile one testbench with Icarus and run it, returning (code, output)."""
    image = work / f"{bench}.vvp"
    compile_cmd = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", bench, "-o", str(image),
                   str(BENCHES / f"{bench}.sv")] + [str(BENCHES / name) for name in extra] \
        + [str(rtl_dir / name) for name in sources]
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                            timeout=900)
    output = result.stdout + result.stderr
    for line in output.splitlines():
        print(f"  {bench}: {line}")
    return result.returncode, output


def mutant(tmp_path, name, old, new):
    """A copy of rtl/ with one slip in one file."""
    folder = tmp_path / "rtl"
    folder.mkdir()
    for source in [*CONTROL, "loiva_cosim.sv"]:
        shutil.copy(RTL / source, folder / source)
    text = (folder / name).read_text()
    assert text.count(old) == 1, f"{old!r} is not unique in {name}"
    (folder / name).write_text(text.replace(old, new))
    return folder


@pytest.mark.parametrize("bench", sorted(UNIT_BENCHES))
def test_bench_passes(bench, tmp_path):
    code, output = run_bench(bench, RTL, tmp_path, UNIT_BENCHES[bench])
    assert code == 0, output
    assert f"PASS {bench}" in output
    assert "FAIL" not in output


def test_start_up_on_behavioural_loop(tmp_path):
    # About two minutes: eight start-ups on a discrete-time loop in SystemVerilog.
    code, output = run_bench("tb_loiva_sequence", RTL, tmp_path, SOURCES, ["model_oscillator.sv"])
    assert code == 0, output
    assert "PASS tb_loiva_sequence" in output


def test_reset_leaves_no_unknown_output(tmp_path):
    code, output = run_bench("tb_loiva_reset", RTL, tmp_path, CONTROL)
    assert code == 0, output
    found = re.search(r"^unknown_outputs = (\d+)$", output, re.M)
    assert found, "no unknown_outputs line"
    assert int(found[1]) == 0
    visited = re.search(r"^states_visited = (\d+)$", output, re.M)
    assert visited and int(visited[1]) >= 6


def test_reset_test_sees_a_missing_reset(tmp_path):
    folder = mutant(tmp_path, "loiva_sequencer.sv", "            code           <= 8'd128;\n", "")
    code, output = run_bench("tb_loiva_reset", folder, tmp_path, CONTROL)
    found = re.search(r"^unknown_outputs = (\d+)$", output, re.M)
    assert found and int(found[1]) > 0


def test_swapped_direction_fails(tmp_path):
    folder = mutant(tmp_path, "loiva_track.sv", "end else if (error) begin", "end else if (!error) begin")
    code, output = run_bench("tb_loiva_logic", folder, tmp_path, SOURCES)
    assert code != 0
    assert "PASS" not in output


def test_binary_crossing_fails(tmp_path):
    # The count must come through the Gray register, never the binary one.
    folder = mutant(tmp_path, "loiva_edge_counter.sv", "gray_meta <= divider_gray;", "gray_meta <= divider_binary;")
    code, output = run_bench("tb_loiva_edge_counter", folder, tmp_path, ["loiva_edge_counter.sv"])
    assert code != 0
    assert "PASS" not in output


def test_majority_polarity_fails(tmp_path):
    folder = mutant(tmp_path, "loiva_trim_search.sv", "assign decided  = majority ?", "assign decided  = !majority ?")
    code, output = run_bench("tb_loiva_trim_search", folder, tmp_path, ["loiva_trim_search.sv"])
    assert code != 0
    assert "PASS" not in output


def test_half_without_effect_fails(tmp_path):
    folder = mutant(tmp_path, "loiva_cosim.sv", "(half && primed[1]) ? half_code : logic_dac", "logic_dac")
    code, output = run_bench("tb_loiva_cosim", folder, tmp_path, UNIT_BENCHES["tb_loiva_cosim"])
    assert code != 0
    assert "PASS" not in output


def test_quarter_for_half_fails(tmp_path):
    folder = mutant(tmp_path, "loiva_cosim.sv", "{9'b0, half, 10'b0}", "{10'b0, half, 9'b0}")
    code, output = run_bench("tb_loiva_cosim", folder, tmp_path, UNIT_BENCHES["tb_loiva_cosim"])
    assert code != 0
    assert "PASS" not in output


def test_yosys_synthesis():
    script = ("read_slang --top loiva_logic " + " ".join(f"rtl/{name}" for name in SOURCES)
              + "; synth -top loiva_logic; stat")
    result = subprocess.run([tool("yosys"), "-p", script], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    stat = result.stdout[result.stdout.rfind("=== loiva_logic ==="):]
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFF\w*", stat, re.M))
    latches = re.findall(r"^\s+(\d+)\s+\$_DLATCH\w*", stat, re.M)
    print(f"  yosys: {flops} flip-flops")
    assert not latches, "latches inferred"
    # sequencer 155 (3 of them the fail cause), edge counter 145, trim search 47, detectors 44,
    # integrator 19, sigma-delta 19, decisions 2, load delay 2
    assert flops == 433


def test_cosim_wrapper_lint():
    for top, names in (("loiva_cosim", SOURCES), ("loiva_cosim_sequence", SOURCES), ("loiva_cosim_bringup", CONTROL)):
        sources = [str(RTL / f"{top}.sv")] + [str(RTL / name) for name in names]
        result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top] + sources,
                                capture_output=True, text=True, timeout=600)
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


def wrapper_inputs():
    """Width of the preset wrapper's input vector."""
    found = re.search(r"input\s+logic\s+\[(\d+):0\]\s+inputs", (RTL / "loiva_cosim.sv").read_text())
    assert found, "no input vector in loiva_cosim.sv"
    return int(found[1]) + 1


def instance_nodes(lines, name):
    """Nodes of the first vector of the instance line that starts with name."""
    text = " ".join(line.lstrip("+ ") if line.startswith("+") else f"\n{line}" for line in lines)
    found = re.search(rf"^{name} \[ ([^\]]*) \]", text, re.M)
    assert found, f"no {name} instance"
    return found[1].split()


def test_cosim_lines_put_half_in_the_last_bit(tmp_path):
    from loiva.logic import ENABLES, cosim_lines

    library = tmp_path / "loiva_cosim.so"
    library.write_text("")
    enables = {name: 1 for name in ENABLES}
    for half, level in ((True, "vdd"), (False, "0")):
        nodes = instance_nodes(cosim_lines(8, 100, -3, enables, half=half, library=library), "alogic_in")
        assert len(nodes) == wrapper_inputs() <= 32
        assert nodes[-1] == level
        assert nodes[5:17] == ["vdd", "0", "0", "0", "0", "vdd", "vdd", "0", "0", "vdd", "0", "0"]
    with pytest.raises(ValueError):
        cosim_lines(8, 100, -3, enables, half="yes", library=library)


def test_model_preset_puts_half_in_the_last_bit(tmp_path):
    from loiva import model

    library = tmp_path / "loiva_cosim.so"
    library.write_text("")
    for half, level in ((True, "hi"), (False, "lo")):
        nodes = instance_nodes(model.logic_lines(model.Preset(band=8, dac=100, half=half, library=library)), "alogic")
        assert len(nodes) == wrapper_inputs()
        assert nodes[-1] == level


def test_reset_test_sees_an_unreset_holding_register(tmp_path):
    # An INTEG_FRAC read before any INTEG_INT read would return the register's power-up value.
    folder = mutant(tmp_path, "loiva_apb.sv", "            fraction_held   <= '0;\n", "")
    code, output = run_bench("tb_loiva_reset", folder, tmp_path, CONTROL)
    found = re.search(r"^unknown prdata", output, re.M)
    assert found, "prdata never seen unknown"


@pytest.mark.parametrize("old, new", [
    ("assign lol_clear = read && paddr == Status;", "assign lol_clear = read;"),
    ("assign lol_clear = read && paddr == Status;", "assign lol_clear = access && paddr == Status;"),
    ("            preset_dac     <= 8'd128;", "            preset_dac     <= 8'd0;"),
    ("assign pslverr = access && !mapped;", "assign pslverr = 1'b0;"),
    ("ForceTrim:       preset_trim          <= pwdata[6:0];", "ForceTrim:       preset_trim          <= pwdata[7:1];"),
    ("if (paddr == IntegInteger) fraction_held <= integ[10:0];", "fraction_held <= integ[10:0];"),
    ("assign prdata = read ? read_data : '0;", "assign prdata = read_data;"),
])
def test_register_slip_fails(tmp_path, old, new):
    folder = mutant(tmp_path, "loiva_apb.sv", old, new)
    code, output = run_bench("tb_loiva_apb", folder, tmp_path, ["loiva_apb.sv"])
    assert code != 0
    assert "PASS" not in output


def test_control_synthesis():
    # loiva_control is the top of the stock flow.
    names = " ".join(f"rtl/{name}" for name in CONTROL)
    script = f"read_slang --top loiva_control {names}; synth -top loiva_control; stat"
    result = subprocess.run([tool("yosys"), "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    stat = result.stdout[result.stdout.rfind("=== loiva_control ==="):]
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFF\w*", stat, re.M))
    latches = re.findall(r"^\s+(\d+)\s+\$_DLATCH\w*", stat, re.M)
    print(f"  yosys: {flops} flip-flops")
    assert not latches, "latches inferred"
    # logic 433, control and lengths 172, held fraction and count 13
    assert flops == 618
