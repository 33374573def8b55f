"""Logic instance for ngspice decks"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "loiva_cosim.so"
ENABLES = ("tspc_en", "samp_en", "inj_en", "osc_en", "bias_en")


def bits(value, width, name):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{name} = {value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def wrap(words, first, width=12):
    """A node list as continuation lines."""
    lines = [first]
    for start in range(0, len(words), width):
        lines.append("+ " + " ".join(words[start:start + width]))
    return lines


def cosim_lines(band, dac, trim, enables, half=False, clock="clk62", reset="rstn", samp="samp", quad="quad",
                track="track_en", ground="0", library=LIBRARY):
    """Bridges and the d_cosim instance of the logic; the first node of a vector is its top bit.

    band, dac and trim are the preset codes (trim in two's complement), enables maps each enable to 0 or 1.
    half presets the integrator's fraction at one half, so that the sigma-delta dithers the DAC between dac and
    dac + 1 from the second clock edge on.
    The outputs land on the top level's inputs band0.., dac0.., trim0.., the enables, and integ0..7 for observation.
    """
    library = Path(library)
    if not library.is_file():
        raise FileNotFoundError(f"{library} is missing; run make cosim")
    if set(enables) != set(ENABLES):
        raise ValueError(f"enables must name exactly {', '.join(ENABLES)}")
    trim_code = trim & 0x7F if -64 <= trim < 64 else None
    if trim_code is None:
        raise ValueError(f"trim = {trim} is outside -64..63")
    if half not in (False, True):
        raise ValueError(f"half = {half!r} is not True or False")
    presets = bits(band, 4, "band") + bits(dac, 8, "dac") + bits(trim_code, 7, "trim") \
        + [int(enables[name]) for name in ENABLES] + [int(half)]
    analog_in = [clock, reset, samp, quad, track] + ["vdd" if bit else ground for bit in presets]
    digital_in = ["d_clk", "d_rstn", "d_samp", "d_quad", "d_track"] + [f"d_preset{index}" for index in range(len(presets))]
    names = [f"band{bit}" for bit in reversed(range(4))] + [f"dac{bit}" for bit in reversed(range(8))] \
        + [f"trim{bit}" for bit in reversed(range(7))] + list(ENABLES) + [f"integ{bit}" for bit in reversed(range(8))]
    digital_out = [f"d_{name}" for name in names]

    lines = ["* logic in d_cosim, inputs through one threshold since the shim drops unknown levels"]
    lines += wrap(["[", *analog_in, "]", "[", *digital_in, "]", "logic_in"], "alogic_in")
    lines.append(".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p")
    lines += wrap(["[", *digital_in, "]", "[", *digital_out, "]", "logic"], "alogic")
    lines.append(f'.model logic d_cosim simulation="{library}" delay=100p')
    lines += wrap(["[", *digital_out, "]", "[", *names, "]", "logic_out"], "alogic_out")
    lines.append(".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p")
    return lines
