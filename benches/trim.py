#!/usr/bin/env python3
# Nilsa trim bench

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import spicerun  # noqa: E402
from spicerun import BenchError, TimestepError, environment, require  # noqa: E402

PERIOD = 976.5625e-9
EDGE = 5e-9
RAMP = 1e-6
RESET_CLOCKS = 32
COUNT_CLOCKS = 256
MAX_CLOCKS = 2 * (RESET_CLOCKS + COUNT_CLOCKS) + 20
RELEASE_CLOCKS = 3
START_CLOCKS = 5

# Trim design ratios: Vbig/Vs of the ladder, and Rz/Rin, by which the Rz step
# at each ramp's start shortens the ramp
LADDER_RATIO = 35
RZ_OVER_RIN = 139.5e3 / 500e3

# Windows in clocks after the start pulse where the ladder taps are read while
# loaded: the end of the first reset (big tap), and the first ramp (small tap)
BIG_WINDOW = (25, 31)
SMALL_WINDOW = (36, 60)

SEQUENCER_RTL = ROOT / "rtl" / "nilsa_trimseq.sv"
COSIM_RTL = ROOT / "rtl" / "nilsa_trimseq_cosim.sv"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "nilsa_trimseq_cosim.so"
LEVELS = spicerun.LEVELS
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

TAP_SELECTS = ["tm_big_pos", "tm_big_neg", "tm_small_pos", "tm_small_neg"]
MODULATOR_PORTS = ("vdd vss inp inn clk bit cap2 cap1 cap0 "
                   "tm_open tm_bypass tm_reset tm_ref").split() + TAP_SELECTS

DRAW_TOLERANCE = 1e-6

# Order of the wrapper's dout vector, highest bit first
OUTPUTS = (["error", "done"]
           + [f"count_neg{bit}" for bit in range(7, -1, -1)]
           + [f"count_pos{bit}" for bit in range(7, -1, -1)]
           + ["code2", "code1", "code0"]
           + TAP_SELECTS[::-1]
           + ["tm_ref", "tm_reset", "tm_bypass", "tm_open"])
PINS = ["cap2", "cap1", "cap0", "tm_open", "tm_bypass", "tm_reset", "tm_ref"] + TAP_SELECTS
PIN_SOURCES = {"cap2": "code2", "cap1": "code1", "cap0": "code0"}
READOUTS = [name for name in OUTPUTS if not name.startswith("tm_")]

# Transient settings, the second only after a 'timestep too small' stop
TRIM_OPTIONS = ("method=gear reltol=1e-4 rshunt=1e12",
                "method=trap reltol=1e-4 trtol=1 rshunt=1e12",
                "method=gear reltol=5e-5 trtol=1 rshunt=1e12",
                "method=trap reltol=5e-5 rshunt=1e12")


def nominal_sum():
    # Read the default from both files, because the library is built from the wrapper's.
    values = set()
    for path in (SEQUENCER_RTL, COSIM_RTL):
        match = re.search(r"parameter\s+int\s+S_NOM\s*=\s*(\d+)", path.read_text())
        if not match:
            raise BenchError(f"no S_NOM default in {path}")
        values.add(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"the S_NOM defaults of {SEQUENCER_RTL.name} and {COSIM_RTL.name} differ")
    return values.pop()


def write_spiceinit(folder, pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    for model in OSDI_MODELS:
        if not (osdi / model).is_file():
            raise BenchError(f"missing OSDI model {osdi / model}")
        lines.append(f"osdi '{osdi / model}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, deck):
    print(f"trim: running {name}.cir", flush=True)
    return spicerun.run_checked(folder, name, deck)


def mismatch_draws(netlist):
    """Devices whose mismatch draws the two decks must share, as device and parameter:
    the integrator's resistors and capacitors and the amplifier's input pair.

    They are found in the netlist, because an extracted cell names its devices anew.
    """
    def model(fields):
        return [token for token in fields[1:] if "=" not in token][-1]

    _, network = spicerun.subckt_lines(netlist, "nilsa_intrc")
    _, amplifier = spicerun.subckt_lines(netlist, "nilsa_amp")
    draws = [(f"n.xint.xnet.{fields[0].lower()}.nr1", "nsmm_rsh") for fields in network if model(fields) == "rppd"]
    draws += [(f"c.xint.xnet.{fields[0].lower()}.c1", "capacitance")
              for fields in network if model(fields) == "cap_cmim"]
    draws += [(f"n.xint.xamp.{fields[0].lower()}.nsg13_lv_nmos", "delvto") for fields in amplifier
              if model(fields) == "sg13_lv_nmos" and fields[2] in ("inp", "inn")]
    if not any(parameter == "delvto" for _, parameter in draws):
        raise BenchError("found no input pair in nilsa_amp to compare mismatch draws on")
    return draws


def draw_echoes(draws, prefix):
    lines = []
    for index, (device, parameter) in enumerate(draws):
        first, rest = device.split(".", 1)
        lines.append(f"let value = @{first}.{prefix}{rest}[{parameter}]")
        lines.append(f'echo "readout draw{index} $&value"')
    return "\n".join(lines)


def compare_draws(draws, trim, rc):
    for index, (device, parameter) in enumerate(draws):
        name = f"draw{index}"
        first, second = require(trim, name, "trim"), require(rc, name, "rc")
        scale = max(abs(first), abs(second), 1e-30)
        if abs(first - second) > DRAW_TOLERANCE * scale:
            raise BenchError(f"the RC deck drew {parameter} = {second:.6g} for {device}, "
                             f"the trim deck {first:.6g}")


def trim_deck(header, netlist, stdcell, vdd, options, draws):
    half = vdd / 2
    release = (RELEASE_CLOCKS + 0.25) * PERIOD
    start = (START_CLOCKS + 0.25) * PERIOD
    stop = MAX_CLOCKS * PERIOD
    digital = " ".join(f"d_{name}" for name in OUTPUTS)
    drive_in = " ".join(f"d_{PIN_SOURCES.get(pin, pin)}" for pin in PINS)
    drive_out = " ".join(f"a_{pin}" for pin in PINS)
    read_in = " ".join(f"d_{name}" for name in READOUTS)
    read_out = " ".join(f"r_{name}" for name in READOUTS)
    buffers = "\n".join(f"Xbuf_{pin} {pin} a_{pin} vdd 0 sg13g2_buf_1" for pin in PINS)
    echoes = "\n".join(f"let value = r_{name}[last]\necho \"readout {name} $&value\""
                       for name in READOUTS)
    selects = " ".join(TAP_SELECTS)
    big_from, big_to = ((START_CLOCKS + 1 + clock) * PERIOD for clock in BIG_WINDOW)
    small_from, small_to = ((START_CLOCKS + 1 + clock) * PERIOD for clock in SMALL_WINDOW)

    return f"""Nilsa trim with the sequencer in d_cosim
.include {header}
.include {netlist}
.include {LEVELS}
.include {stdcell}
* rshunt gives every node a DC path. Without it the run can stop on a
* too-small timestep at a clock edge.
.options {options}

* supply ramp from zero
* The run starts with uic. An operating point with the sequencer attached
* fails, because the analog and event-driven solutions keep alternating around
* the undecided comparator.
Vdd vdd 0 PWL(0 0 {RAMP} {{vdd}})

* clock with 5 ns edges, 1 kohm source and 50 fF of wiring
Vclk clk_source 0 PULSE(0 {{vdd}} {PERIOD / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Rclk clk_source clk 1k
Cclk clk 0 50f

* reset release and one start pulse
Vrst rst_n 0 PWL(0 0 {release} 0 {release + EDGE} {{vdd}})
Vstart start 0 PWL(0 0 {start} 0 {start + EDGE} {{vdd}} {start + PERIOD} {{vdd}} {start + PERIOD + EDGE} 0)

* modulator
* XMOD must stay the first instance. ngspice draws mismatch in the order of
* the instances, and the RC deck must draw the same values for its passives.
* inp and inn are left open in trim mode, loaded only by the pad side.
XMOD vdd 0 inp inn clk bit cap2 cap1 cap0 tm_open tm_bypass tm_reset tm_ref {selects} nilsa_mod
Cinp inp 0 1p
Cinn inn 0 1p

* sequencer, inputs at vdd/2
Asample [bit start rst_n clk] [d_cmp d_start d_rst_n d_clk] sample
.model sample adc_bridge(in_low={half} in_high={half} rise_delay=1n fall_delay=1n)
Aseq [d_cmp d_start d_rst_n d_clk] [{digital}] sequencer
.model sequencer d_cosim(simulation="{COSIM_LIBRARY}")

* code and trim pins through kit buffers
Adrive [{drive_in}] [{drive_out}] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise=1n t_fall=1n)
{buffers}

* result readout
Aread [{read_in}] [{read_out}] readout
.model readout dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)

.control
save {read_out} xmod.bigp xmod.bign xmod.smallp xmod.smalln
stop when v(r_done) > 0.9
tran {PERIOD / 50} {stop} uic
let big_tap = v(xmod.bigp) - v(xmod.bign)
let small_tap = v(xmod.smallp) - v(xmod.smalln)
meas tran ladder_big avg big_tap from={big_from} to={big_to}
meas tran ladder_small avg small_tap from={small_from} to={small_to}
echo "readout ladder_big $&ladder_big"
echo "readout ladder_small $&ladder_small"
let last = length(time) - 1
let value = time[last]
echo "readout time $&value"
{echoes}
{draw_echoes(draws, "xmod.")}
quit
.endc
.end
"""


def print_error_terms(trim_readouts, rc, code, count_pos, count_neg, s_nom):
    """Split the trim's RC error into its terms, each in percent of RC.

    code_step: the error at the best code for the true RC, which no count can remove.
    count: the sum S against the count of an exact trim, 2*35*(RC - Rz*C)/T, which
    holds the ladder, offset, Rz step and comparator terms below, the one-count
    steps of the two ramps and the amplifier's settling. The comparator decides
    on clock edges, so its delay moves a trip only within a count step, and its
    latency through the latch is part of nominal_sum, the typical design's S_NOM
    against the exact count at the nominal RC.
    """
    def exact_count(rc010):
        return 2 * LADDER_RATIO * rc010 * (1 - RZ_OVER_RIN / LADDER_RATIO) / PERIOD

    rc010 = rc * 5 / (3 + code)
    steps = [(3 + k) / 5 * rc010 / spicerun.RC_NOMINAL - 1 for k in range(8)]
    code_step = min(steps, key=abs)
    total = count_pos + count_neg
    big = require(trim_readouts, "ladder_big", "trim")
    small = require(trim_readouts, "ladder_small", "trim")
    offset = ((count_pos - count_neg) / total) ** 2
    terms = {
        "code_step": code_step,
        "count": total / exact_count(rc010) - 1,
        "ladder": abs(big / small) / LADDER_RATIO - 1,
        "offset": offset,
        "rz_step": -RZ_OVER_RIN / LADDER_RATIO,
        "count_step": 2 / total,
        "nominal_sum": s_nom / exact_count(spicerun.RC_NOMINAL) - 1,
    }
    print(f"trim: ladder {big * 1e3:.2f} mV and {small * 1e3:.3f} mV loaded, RC at code 010 {rc010 * 1e6:.4g} us",
          flush=True)
    for name, value in terms.items():
        print(f"term_{name}_pct = {100 * value:.4g}")


def main():
    # Yield the cores to the conversion records, whose length sets the time of a whole sign-off run
    os.nice(5)

    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    pdk_root = environment("PDK_ROOT")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"trim: corner {corner}, vdd {vdd} V, seed {seed}", flush=True)

    stdcell = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for path, hint in ((COSIM_LIBRARY, "run make cosim"), (LEVELS, ""), (stdcell, "")):
        if not path.is_file():
            raise BenchError(f"missing {path}" + (f" ({hint})" if hint else ""))
    s_nom = nominal_sum()
    draws = mismatch_draws(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, pdk_root)

    # Run the trim
    # A PSP103 gate-current NaN can stop the run at a clock edge (see
    # doc/notes/timestep-too-small.md). The trim is then rerun from the start
    # with the next setting, each changing the method as well as the tolerance,
    # because a rerun that changes only the step stops at the same clock edge.
    for attempt, options in enumerate(TRIM_OPTIONS):
        name = "trim" if attempt == 0 else f"trim_rerun{attempt}"
        try:
            trim_readouts = run_ngspice(folder, name, trim_deck(header, netlist, stdcell, vdd, options, draws))
            break
        except TimestepError as error:
            if attempt == len(TRIM_OPTIONS) - 1:
                raise
            print(f"trim: {error}, rerunning with {TRIM_OPTIONS[attempt + 1]}", flush=True)
    print(f"trim: transient with {options}", flush=True)
    bits = {name: require(trim_readouts, name, "trim") > 0.5 for name in READOUTS}
    end = require(trim_readouts, "time", "trim")
    print(f"trim: sequencer stopped after {end / PERIOD:.1f} clocks", flush=True)
    if not bits["done"]:
        raise BenchError(f"the sequencer did not finish within {MAX_CLOCKS} clocks")
    count_pos = sum(bits[f"count_pos{bit}"] << bit for bit in range(8))
    count_neg = sum(bits[f"count_neg{bit}"] << bit for bit in range(8))
    code = sum(bits[f"code{bit}"] << bit for bit in range(3))
    print(f"trim: counts {count_pos} and {count_neg}, code {code:03b} against S_NOM {s_nom}", flush=True)
    if bits["error"]:
        raise BenchError(f"the sequencer raised error (counts {count_pos} and {count_neg})")

    # Measure RC at the selected code
    ports, _ = spicerun.subckt_lines(LEVELS, "nilsa_mod")
    if ports != MODULATOR_PORTS:
        raise BenchError(f"nilsa_mod has ports {' '.join(ports)}, expected {' '.join(MODULATOR_PORTS)}")
    rc_readouts = run_ngspice(folder, "rc", spicerun.integrator_rc_deck(header, netlist, code, draw_echoes(draws, "")))
    gain = require(rc_readouts, "gain", "rc")
    phase = require(rc_readouts, "phase", "rc")

    # Check that both decks drew the same mismatch
    compare_draws(draws, trim_readouts, rc_readouts)
    first = require(rc_readouts, "draw0", "rc")
    print(f"trim: the decks agree on {len(draws)} mismatch draws "
          f"({draws[0][1]} of {draws[0][0]} {first:.4g})", flush=True)
    print(f"trim: gain {gain:.4g} at {spicerun.RC_FREQUENCY:g} Hz, phase {phase:.2f} deg", flush=True)
    rc = spicerun.rc_from_gain(gain)

    # Compare with the measurement code
    from nilsa_measure.trimcode import rc_error_pct, trim_code
    expected = trim_code(count_pos, count_neg, s_nom)

    print(f"code = {code}")
    print(f"count_pos = {count_pos}")
    print(f"count_neg = {count_neg}")
    print(f"s_counts = {count_pos + count_neg}")
    print(f"rc_s = {rc:.6g}")
    print(f"rc_error_pct = {rc_error_pct(rc, spicerun.RC_NOMINAL):.4g}")
    print(f"code_agrees = {int(code == expected)}")
    print_error_terms(trim_readouts, rc, code, count_pos, count_neg, s_nom)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"trim: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
