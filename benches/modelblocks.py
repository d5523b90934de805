# Block runs that size the real-number model, and the model's Icarus runs

import math
import re
import subprocess
from pathlib import Path

import numpy as np

import spicerun
from spicerun import BenchError, require

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "nilsa_model.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"
PERIOD = 976.5625e-9
BAND_HZ = 8000.0
RZ_OVER_RIN = 139.5e3 / 500e3
UNITS_NOMINAL = 5

# Resistors of the integrator network at their drawn sizes, for Rin and Rz at the corner
RESISTOR_DECK = """Nilsa integrator resistors
.include {header}
XRIN vin 0 0 rppd w=1u l=1946u b=0
XRZ vz 0 0 rppd w=1u l=540u b=0
VIN vin 0 1
VZ vz 0 1
.control
op
let rin = -1 / i(VIN)
let rz = -1 / i(VZ)
echo "readout rin $&rin"
echo "readout rz $&rz"
quit
.endc
.end
"""

# Input-referred noise of the integrator and passive section, DAC off the virtual grounds
# The model takes the integral from 46.875 Hz, bin 3 of 65536 clocks, the lowest that the SNDR counts.
NOISE_CONTROL = """
save all
noise v(pasp, pasn) Vinp dec 20 10 8k 1
setplot noise2
let value = inoise_total
echo "readout noise_lf $&value"
setplot ac1
noise v(pasp, pasn) Vinp dec 20 1k 8k 1
setplot noise4
let value = inoise_total
echo "readout noise_band $&value"
noise v(pasp, pasn) Vinp dec 20 46.875 8k 1
setplot noise6
let value = inoise_total
echo "readout noise_counted $&value"
"""


def progress(bench, message):
    print(f"{bench}: {message}", flush=True)


def deck_with_models(path, header, netlist):
    """A signoff deck from benches/ made self-contained with the corner's header and cells."""
    lines = Path(path).read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def printed(text, deck):
    """Figures that a deck printed as 'name = number' lines."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def run_figures(folder, name, deck, names):
    text, _ = spicerun.run(folder, name, deck)
    failure = spicerun.first_failure(text)
    if failure:
        raise BenchError(f"{name}: '{failure}', see {folder / (name + '.log')}")
    found = printed(text, name)
    values = {}
    for key in names:
        value = found.get(key)
        if value is None or not math.isfinite(value):
            raise BenchError(f"{name}: no value for {key}, see {folder / (name + '.log')}")
        values[key] = value
    return values


def block_parameters(bench, folder, header, netlist, vdd):
    """Model parameters from the corner's block runs, and the figures they came from."""
    from nilsa_measure.trimcode import code_for_rc

    figures = {}

    progress(bench, "amplifier DC gain (amp_ac)")
    figures |= run_figures(folder, "amp_ac", deck_with_models(ROOT / "benches" / "amp_ac.sp", header, netlist),
                           ["dc_gain_db"])
    progress(bench, "integrator loop crossover (loop_stb)")
    figures |= run_figures(folder, "loop_stb", deck_with_models(ROOT / "benches" / "loop_stb.sp", header, netlist),
                           ["crossover_mhz"])
    progress(bench, "passive pole and zero, comparator noise (passive_ac)")
    figures |= run_figures(folder, "passive_ac", deck_with_models(ROOT / "benches" / "passive_ac.sp", header, netlist),
                           ["pole_khz", "zero_khz", "comp_noise_mv"])
    progress(bench, "comparator delay (comparator)")
    figures |= run_figures(folder, "comparator", deck_with_models(ROOT / "benches" / "comparator.sp", header, netlist),
                           ["resolve_ns"])
    progress(bench, "DAC current and noise (dac_noise)")
    figures |= run_figures(folder, "dac_noise", deck_with_models(ROOT / "benches" / "dac_noise.sp", header, netlist),
                           ["idac_ua", "idac_source_ua", "dac_noise_uv", "dac_noise_lf_uv", "dac_band_uv", "dac_low_uv",
                            "dac_folded_uv"])
    white, flicker = dac_spectrum(figures)

    progress(bench, "integrator resistors")
    values = spicerun.run_checked(folder, "resistors", RESISTOR_DECK.format(header=header))
    r_in, r_z = require(values, "rin", "resistors"), require(values, "rz", "resistors")

    progress(bench, "integrator RC at code 010")
    values = spicerun.run_checked(folder, "rc", spicerun.integrator_rc_deck(header, netlist, 0b010))
    rc = spicerun.rc_from_gain(require(values, "gain", "rc"))
    code = code_for_rc(rc, spicerun.RC_NOMINAL)

    progress(bench, "integrator and passive section noise")
    values = spicerun.run_checked(folder, "int_noise", noise_deck(header, netlist))
    noise_lf, noise_band = require(values, "noise_lf", "int_noise"), require(values, "noise_band", "int_noise")
    noise_counted = require(values, "noise_counted", "int_noise")

    figures |= {"rin_kohm": r_in / 1e3, "rz_kohm": r_z / 1e3, "rc010_us": rc * 1e6, "code": code,
                "int_noise_lf_uv": noise_lf * 1e6, "int_noise_uv": noise_band * 1e6,
                "int_noise_counted_uv": noise_counted * 1e6}

    # Full scale is Rin times the differential DAC current, the sink's plus the source's.
    # The loop_stb crossover is the amplifier's unity gain times its feedback factor
    # Rin/(Rin + Rz), because C is a short there.
    parameters = {
        "R_IN": r_in,
        "R_Z": r_z,
        "R_RESET": r_in,
        "C_UNIT": rc / (UNITS_NOMINAL * r_in),
        "GAIN": 10 ** (figures["dc_gain_db"] / 20),
        "UNITY_HZ": figures["crossover_mhz"] * 1e6 * (r_in + r_z) / r_in,
        "TAU_POLE": 1 / (2 * math.pi * figures["pole_khz"] * 1e3),
        "TAU_ZERO": 1 / (2 * math.pi * figures["zero_khz"] * 1e3),
        "COMP_NOISE": figures["comp_noise_mv"] * 1e-3,
        "COMP_DELAY_NS": figures["resolve_ns"],
        "FULL_SCALE": (figures["idac_ua"] + figures["idac_source_ua"]) * 1e-6 * r_in,
        "DAC_NOISE": white,
        "DAC_FLICKER": flicker,
        "INPUT_NOISE": noise_counted,
        "VDD": vdd,
    }
    for name, value in parameters.items():
        progress(bench, f"{name} = {value:.6g}")
    return parameters, code, figures


def dac_spectrum(figures):
    """White and flicker parts of the DAC noise referred to the input, from the dac_noise figures.

    The spectrum is taken as W + K/f. Its integrals from 1 kHz and from 10 Hz
    to 8 kHz give W and K. The white part then counts over the whole band, with
    the folded part added, as rms volts in the band; the flicker part is K in V^2.
    """
    band, low, folded = (figures[name] * 1e-6 for name in ("dac_band_uv", "dac_low_uv", "dac_folded_uv"))
    matrix = np.array([[BAND_HZ - 1e3, math.log(BAND_HZ / 1e3)], [BAND_HZ - 10.0, math.log(BAND_HZ / 10.0)]])
    white, flicker = np.linalg.solve(matrix, [band ** 2, low ** 2])
    if flicker < 0:
        white, flicker = band ** 2 / (BAND_HZ - 1e3), 0.0
    if white < 0:
        white, flicker = 0.0, low ** 2 / math.log(BAND_HZ / 10.0)
    return math.sqrt(white * BAND_HZ + folded ** 2), float(flicker)


def noise_deck(header, netlist):
    """The integrator RC deck with .noise at the passive section's outputs in its control block.

    The deck flattens nilsa_mod, so pasp and pasn are top-level nodes.
    """
    return spicerun.integrator_rc_deck(header, netlist, 0b010, NOISE_CONTROL)


def silent(parameters):
    """The same parameters with every noise source off."""
    return parameters | {"COMP_NOISE": 0.0, "DAC_NOISE": 0.0, "DAC_FLICKER": 0.0, "INPUT_NOISE": 0.0}


def run_model(folder, name, parameters, code, clocks, amplitude=0.0, frequency_hz=0.0, level=0.0, seed=1):
    """Run the model in Icarus and return its bitstream, one bit a clock."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    lines = [f".{key}({value!r})" for key, value in parameters.items()] + [f".SEED({seed})"]
    (work / "model_parameters.svh").write_text(",\n".join(lines) + "\n")
    overrides = {"CLOCKS": clocks, "AMPLITUDE": amplitude, "FREQUENCY_HZ": frequency_hz, "LEVEL": level,
                 "VDD": parameters["VDD"], "CODE": code}
    command = ["iverilog", "-g2012", "-I", str(work), "-o", str(work / "model.vvp")]
    command += [f"-Pmodel_tb.{key}={value!r}" for key, value in overrides.items()]
    command += [str(MODEL), str(TESTBENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the model: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(work / "model.vvp"), "-none", "+bits=bits.txt"], cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on the model: {result.stderr.strip()}")
    text = (work / "bits.txt").read_text().strip()
    if len(text) != clocks or set(text) - {"0", "1"}:
        raise BenchError(f"{work / 'bits.txt'} holds {len(text)} characters, expected {clocks} bits")
    return np.array([int(character) for character in text])
