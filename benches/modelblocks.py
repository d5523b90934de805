# Block runs that size the real-number model, and the model's Icarus runs

import hashlib
import math
import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

import spicerun
from spicerun import BenchError, require

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "nilsa_model.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"
PERIOD = 976.5625e-9
BAND_HZ = 8000.0
UNITS_NOMINAL = 5
LOWEST_HZ = 46.875
AMPLITUDE = 0.25

# Resistors of the integrator network and the resonator at their drawn sizes, at the corner
RESISTOR_DECK = """Nilsa integrator resistors
.include {header}
XRIN vin 0 0 rppd w=1u l=1946u b=0
XRZ vz 0 0 rppd w=1u l=540u b=0
XRQ vq 0 0 rhigh w=0.5u l=1235u b=0
VIN vin 0 1
VZ vz 0 1
VQ vq 0 1
.control
op
let rin = -1 / i(VIN)
let rz = -1 / i(VZ)
let rres = -1 / i(VQ)
echo "readout rin $&rin"
echo "readout rz $&rz"
echo "readout rres $&rres"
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

    progress(bench, "integrator resistors")
    values = spicerun.run_checked(folder, "resistors", RESISTOR_DECK.format(header=header))
    r_in, r_z, r_res = (require(values, name, "resistors") for name in ("rin", "rz", "rres"))

    progress(bench, "integrator RC at code 010")
    values = spicerun.run_checked(folder, "rc", spicerun.integrator_rc_deck(header, netlist, 0b010))
    rc = spicerun.rc_from_gain(require(values, "gain", "rc"))
    code = code_for_rc(rc, spicerun.RC_NOMINAL)

    progress(bench, "amplifier DC gain (amp_ac)")
    figures |= run_figures(folder, "amp_ac", deck_with_models(ROOT / "benches" / "amp_ac.sp", header, netlist),
                           ["dc_gain_db"])
    progress(bench, "integrator loop crossover (loop_stb)")
    figures |= run_figures(folder, "loop_stb", deck_with_models(ROOT / "benches" / "loop_stb.sp", header, netlist),
                           ["crossover_mhz"])
    progress(bench, "passive pole, zero and gain, comparator noise (passive_ac)")
    figures |= run_figures(folder, "passive_ac", deck_with_models(ROOT / "benches" / "passive_ac.sp", header, netlist),
                           ["pole_khz", "zero_khz", "passive_gain", "comp_noise_mv"])
    progress(bench, "comparator delay (comparator)")
    figures |= run_figures(folder, "comparator", deck_with_models(ROOT / "benches" / "comparator.sp", header, netlist),
                           ["resolve_ns"])
    progress(bench, "DAC current and noise spectrum (dac_noise)")
    figures |= run_figures(folder, "dac_noise", deck_with_models(ROOT / "benches" / "dac_noise.sp", header, netlist),
                           ["idac_ua", "idac_source_ua", "dac_band_uv", "dac_low_uv", "rin_kohm"])
    spectrum = read_spectrum(folder / "dac_spectrum.txt")

    progress(bench, "integrator, passive section and resonator noise")
    values = spicerun.run_checked(folder, "int_noise", noise_deck(header, netlist))
    noise_lf, noise_band = require(values, "noise_lf", "int_noise"), require(values, "noise_band", "int_noise")
    noise_counted = require(values, "noise_counted", "int_noise")

    series, tau_pole, tau_zero = passive_network(figures["pole_khz"] * 1e3, figures["zero_khz"] * 1e3,
                                                 figures["passive_gain"], r_res)
    idac = (figures["idac_ua"] + figures["idac_source_ua"]) * 1e-6
    figures |= {"rin_kohm": r_in / 1e3, "rz_kohm": r_z / 1e3, "rres_kohm": r_res / 1e3, "rseries_kohm": series / 1e3,
                "rc010_us": rc * 1e6, "code": code, "tau_pole_us": tau_pole * 1e6, "tau_zero_us": tau_zero * 1e6,
                "int_noise_lf_uv": noise_lf * 1e6, "int_noise_uv": noise_band * 1e6,
                "int_noise_counted_uv": noise_counted * 1e6,
                "dac_white_uv": white_floor(spectrum) * r_in * math.sqrt(BAND_HZ - LOWEST_HZ) * 1e6}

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
        "R_SERIES": series,
        "TAU_POLE": tau_pole,
        "TAU_ZERO": tau_zero,
        "R_RES": r_res,
        "COMP_NOISE": figures["comp_noise_mv"] * 1e-3,
        "COMP_DELAY_NS": figures["resolve_ns"],
        "FULL_SCALE": idac * r_in,
        "INPUT_NOISE": noise_counted,
        "VDD": vdd,
    }
    for name, value in parameters.items():
        progress(bench, f"{name} = {value:.6g}")
    dac = {"frequency": spectrum[0], "density": spectrum[1] / idac}
    return parameters, code, figures | {"dac": dac}


def passive_network(pole_hz, zero_hz, gain, r_res):
    """Per-side Ra and the unloaded (Ra + Rb) Cp and Rb Cp of the passive section.

    The section is measured loaded by the resonator pair into virtual grounds at
    vdd/2, so its low-frequency gain is Rres/(Ra + Rres) and its pole is that of
    (Ra || Rres + Rb) Cp.
    """
    if not (0 < gain < 1 and 0 < pole_hz < zero_hz and r_res > 0):
        raise BenchError(f"passive section: gain {gain}, pole {pole_hz} Hz and zero {zero_hz} Hz do not "
                         "describe a loaded lag section")
    series = r_res * (1 / gain - 1)
    parallel = series * r_res / (series + r_res)
    tau_zero = 1 / (2 * math.pi * zero_hz)
    cp = (1 / (2 * math.pi * pole_hz) - tau_zero) / parallel
    branch = tau_zero / cp
    return series, (series + branch) * cp, tau_zero


def read_spectrum(path):
    """Frequencies and current noise densities (A/rtHz) of the DAC's .noise run."""
    data = spicerun.read_columns(path, 2)
    frequency, density = data[:, 0], data[:, 1]
    check_spectrum(frequency, density, path)
    return frequency, density


def check_spectrum(frequency, density, source):
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise BenchError(f"{source}: NaN or infinite values in the spectrum")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError(f"{source}: frequencies must be positive and rising")
    if np.any(density < 0):
        raise BenchError(f"{source}: negative noise density")
    if frequency[0] > LOWEST_HZ or frequency[-1] < 0.5 / PERIOD * (1 - 1e-6):
        raise BenchError(f"{source}: the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"it must reach from {LOWEST_HZ:g} Hz to fs/2")


def white_floor(spectrum):
    """Median density above 20 kHz, where the DAC spectrum is flat."""
    frequency, density = spectrum
    return float(np.median(density[frequency >= 20e3]))


def synthesise_errors(frequency, density, clocks, seed):
    """Seeded per-clock errors whose spectrum follows a one-sided density up to fs/2.

    The density is interpolated on a log-log scale at the FFT bins of the record,
    and each bin gets a complex Gaussian of the matching power, so a white density
    N0 gives a variance of N0 fs/2. The DC bin is left empty.
    """
    check_spectrum(np.asarray(frequency, float), np.asarray(density, float), "DAC error spectrum")
    fs = 1 / PERIOD
    bins = np.arange(clocks // 2 + 1) * fs / clocks
    level = np.zeros(bins.size)
    inside = bins > 0
    level[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    generator = np.random.default_rng(seed)
    draws = (generator.standard_normal(bins.size) + 1j * generator.standard_normal(bins.size)) / math.sqrt(2)
    if clocks % 2 == 0:
        draws[-1] = generator.standard_normal()
    spectrum = level * np.sqrt(clocks * fs / 2) * draws
    spectrum[0] = 0
    return np.fft.irfft(spectrum, clocks)


def in_band_rms(samples, weights=None):
    """Rms of a per-clock sequence from bin 3 to the band edge, optionally times a +-1 weight."""
    samples = np.asarray(samples, float) * (1 if weights is None else np.asarray(weights, float))
    clocks = samples.size
    band = int(math.floor(BAND_HZ * clocks * PERIOD + 1e-9))
    spectrum = np.abs(np.fft.rfft(samples)) ** 2 * 2 / clocks ** 2
    return math.sqrt(float(spectrum[3:band + 1].sum()))


def noise_deck(header, netlist):
    """The integrator RC deck with .noise at the passive section's outputs in its control block.

    The deck flattens nilsa_mod, so pasp and pasn are top-level nodes.
    """
    return spicerun.integrator_rc_deck(header, netlist, 0b010, NOISE_CONTROL, resonator=True)


_build_locks = {}
_locks_guard = threading.Lock()


def build_model(folder, parameters, code):
    """Verilator build of the model and its testbench for one parameter set, made once."""
    lines = [f".{key}({value!r})" for key, value in parameters.items()]
    text = ",\n".join(lines) + "\n"
    key = hashlib.sha1(f"{text}{code}".encode()).hexdigest()[:12]
    work = folder / f"model_build_{key}"
    with _locks_guard:
        lock = _build_locks.setdefault(work, threading.Lock())
    with lock:
        binary = work / "model_tb"
        if not binary.is_file():
            work.mkdir(parents=True, exist_ok=True)
            (work / "model_parameters.svh").write_text(text)
            command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "1",
                       "-I" + str(work), "--top-module", "model_tb", f"-GCODE={code}",
                       "-Mdir", str(work / "obj"), "-o", str(binary), str(MODEL), str(TESTBENCH)]
            result = subprocess.run(command, capture_output=True, text=True, env=os.environ | {"MAKEFLAGS": ""})
            if result.returncode != 0 or not binary.is_file():
                (work / "verilator.log").write_text(result.stdout + result.stderr)
                raise BenchError(f"verilator failed on the model, see {work / 'verilator.log'}")
    return binary


def run_model(folder, name, parameters, code, clocks, amplitude=0.0, frequency_hz=0.0, level=0.0, seed=1,
              noise=True, dac_errors=None):
    """Run the model and return its bitstream, one bit a clock.

    dac_errors holds the DAC's relative error for each clock; without it the DAC is quiet.
    """
    binary = build_model(folder, parameters, code)
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    arguments = [str(binary), f"+clocks={clocks}", f"+amplitude={amplitude!r}", f"+frequency={frequency_hz!r}",
                 f"+level={level!r}", f"+nilsa_seed={seed}", "+bits=bits.txt"]
    if not noise:
        arguments.append("+nilsa_noiseless")
    elif dac_errors is not None:
        if len(dac_errors) < clocks + 1:
            raise BenchError(f"{len(dac_errors)} DAC errors for {clocks} clocks")
        np.savetxt(work / "dac_errors.txt", dac_errors, fmt="%.9e")
        arguments.append("+nilsa_dac_noise=dac_errors.txt")
    result = subprocess.run(arguments, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        (work / "model.log").write_text(result.stdout + result.stderr)
        raise BenchError(f"the model run {name} failed, see {work / 'model.log'}")
    text = (work / "bits.txt").read_text().strip()
    if len(text) != clocks or set(text) - {"0", "1"}:
        raise BenchError(f"{work / 'bits.txt'} holds {len(text)} characters, expected {clocks} bits")
    return np.array([int(character) for character in text])


def record_companion(bench, folder, header, netlist, vdd, code, clocks, skip, signal_bin, chunks=32):
    """The model's figures for a transistor sine record of the same tone and length at its corner.

    Returns the noiseless model's SNDR for the same record, and the spread of
    SNDR over chunks of that length cut from one long record with and without
    noise, so a reader can tell a loop fault from a limit cycle or scatter.
    """
    from nilsa_measure.sndr import sndr_db

    (folder / "model_blocks").mkdir(parents=True, exist_ok=True)
    parameters, model_code, figures = block_parameters(bench, folder / "model_blocks", header, netlist, vdd)
    dac = figures["dac"]
    if model_code != code:
        progress(bench, f"the model's code {model_code:03b} differs from the record's {code:03b}; "
                        f"the model runs at {code:03b}")
    fs = 1 / PERIOD
    frequency = signal_bin * fs / clocks
    # The noiseless record's first chunk is the same record as the transistors', since it starts alike
    figures = {}
    for name, noisy in (("noiseless", False), ("noisy", True)):
        length = skip + chunks * clocks
        errors = synthesise_errors(dac["frequency"], dac["density"], length + 1, 1001) if noisy else None
        long_bits = run_model(folder / "model_blocks", f"chunks_{name}", parameters, code, length,
                              AMPLITUDE, frequency, noise=noisy, dac_errors=errors)[skip:]
        spread = [sndr_db(long_bits[index * clocks:(index + 1) * clocks], fs, BAND_HZ, frequency)
                  for index in range(chunks)]
        if not noisy:
            figures["model_same_record_db"] = spread[0]
            progress(bench, f"model, same record: {spread[0]:.2f} dB noiseless")
        figures |= {f"model_chunk_{name}_mean_db": float(np.mean(spread)),
                    f"model_chunk_{name}_sd_db": float(np.std(spread)),
                    f"model_chunk_{name}_min_db": float(np.min(spread)),
                    f"model_chunk_{name}_max_db": float(np.max(spread))}
    return figures
