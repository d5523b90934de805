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

SEQUENCER_RTL = ROOT / "rtl" / "nilsa_trimseq.sv"
COSIM_RTL = ROOT / "rtl" / "nilsa_trimseq_cosim.sv"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "nilsa_trimseq_cosim.so"
LEVELS = spicerun.LEVELS
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

TAP_SELECTS = ["tm_big_pos", "tm_big_neg", "tm_small_pos", "tm_small_neg"]
MODULATOR_PORTS = ("vdd vss inp inn clk bit cap2 cap1 cap0 "
                   "tm_open tm_bypass tm_reset tm_ref").split() + TAP_SELECTS

# Mismatch draws compared between the decks, the integrator's resistors and
# capacitors and the amplifier's input pair, as device and parameter
DRAWS = ([(f"n.xint.xnet.{name}.nr1", "nsmm_rsh")
          for name in ("xrinp", "xrinn", "xrrp", "xrrn", "xrzp", "xrzn")]
         + [(f"c.xint.xnet.xcu{side}{unit}.c1", "capacitance")
            for side in "pn" for unit in range(1, 11)]
         + [(f"n.xint.xamp.{name}.nsg13_lv_nmos", "delvto") for name in ("xm1", "xm2")])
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
                "method=trap reltol=1e-4 trtol=1 rshunt=1e12")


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


def draw_echoes(prefix):
    lines = []
    for index, (device, parameter) in enumerate(DRAWS):
        first, rest = device.split(".", 1)
        lines.append(f"let value = @{first}.{prefix}{rest}[{parameter}]")
        lines.append(f'echo "readout draw{index} $&value"')
    return "\n".join(lines)


def compare_draws(trim, rc):
    for index, (device, parameter) in enumerate(DRAWS):
        name = f"draw{index}"
        first, second = require(trim, name, "trim"), require(rc, name, "rc")
        scale = max(abs(first), abs(second), 1e-30)
        if abs(first - second) > DRAW_TOLERANCE * scale:
            raise BenchError(f"the RC deck drew {parameter} = {second:.6g} for {device}, "
                             f"the trim deck {first:.6g}")


def trim_deck(header, netlist, stdcell, vdd, options):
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
save {read_out}
stop when v(r_done) > 0.9
tran {PERIOD / 50} {stop} uic
let last = length(time) - 1
let value = time[last]
echo "readout time $&value"
{echoes}
{draw_echoes("xmod.")}
quit
.endc
.end
"""


def main():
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
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, pdk_root)

    # Run the trim
    # A PSP103 gate-current NaN can stop the run at a clock edge (see
    # doc/notes/timestep-too-small.md). The trim is then rerun once from the
    # start with trap in place of gear. Gear with trtol = 1 stopped at the same
    # clock edge at slow, because the edge's breakpoints set the steps there.
    for attempt, options in enumerate(TRIM_OPTIONS):
        name = "trim" if attempt == 0 else f"trim_rerun{attempt}"
        try:
            trim_readouts = run_ngspice(folder, name, trim_deck(header, netlist, stdcell, vdd, options))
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
    rc_readouts = run_ngspice(folder, "rc", spicerun.integrator_rc_deck(header, netlist, code, draw_echoes("")))
    gain = require(rc_readouts, "gain", "rc")
    phase = require(rc_readouts, "phase", "rc")

    # Check that both decks drew the same mismatch
    compare_draws(trim_readouts, rc_readouts)
    rin_p, rin_n = require(rc_readouts, "draw0", "rc"), require(rc_readouts, "draw1", "rc")
    print(f"trim: the decks agree on {len(DRAWS)} mismatch draws "
          f"(nsmm_rsh of XRINP {rin_p:.4g}, XRINN {rin_n:.4g})", flush=True)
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
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"trim: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
