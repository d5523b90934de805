#!/usr/bin/env python3
# Nilsa trim bench

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

PERIOD = 976.5625e-9
EDGE = 5e-9
RAMP = 1e-6
RESET_CLOCKS = 32
COUNT_CLOCKS = 256
MAX_CLOCKS = 2 * (RESET_CLOCKS + COUNT_CLOCKS) + 20
RELEASE_CLOCKS = 3
START_CLOCKS = 5

# Rin times C(010)
RC_NOMINAL = 500e3 * 3.91e-12
AC_FREQUENCY = 10e3

SEQUENCER_RTL = ROOT / "rtl" / "nilsa_trimseq.sv"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "nilsa_trimseq_cosim.so"
LEVELS = ROOT / "cells" / "nilsa_mod.spice"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

MODULATOR_PORTS = ("vdd vss inp inn clk bit cap2 cap1 cap0 "
                   "tm_open tm_bypass tm_reset tm_ref tm_big tm_neg").split()
INTEGRATOR_PORTS = ("vdd vss inp inn outp outn vgp vgn iamp bigp bign smallp smalln "
                    "cap2 cap1 cap0 tm_reset tm_ref tm_big tm_neg").split()
RC_NODES = ("source_p", "source_n", "feedback_p", "feedback_n", "tie_low")

# Order of the wrapper's dout vector, highest bit first
OUTPUTS = (["error", "done"]
           + [f"count_neg{bit}" for bit in range(7, -1, -1)]
           + [f"count_pos{bit}" for bit in range(7, -1, -1)]
           + ["code2", "code1", "code0"]
           + ["tm_neg", "tm_big", "tm_ref", "tm_reset", "tm_bypass", "tm_open"])
PINS = ["cap2", "cap1", "cap0", "tm_open", "tm_bypass", "tm_reset", "tm_ref", "tm_big", "tm_neg"]
PIN_SOURCES = {"cap2": "code2", "cap1": "code1", "cap0": "code0"}
READOUTS = [name for name in OUTPUTS if not name.startswith("tm_")]

FAILURES = [re.compile(r"^\s*Error\b", re.MULTILINE)] + [
    re.compile(text, re.IGNORECASE) for text in (
        r"simulation\(s\) aborted", r"timestep too small", r"singular matrix",
        r"too many iterations", r"no simulations run")]


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def nominal_sum():
    text = SEQUENCER_RTL.read_text()
    match = re.search(r"parameter\s+int\s+S_NOM\s*=\s*(\d+)", text)
    if not match:
        raise BenchError(f"no S_NOM default in {SEQUENCER_RTL}")
    return int(match.group(1))


def write_spiceinit(folder, pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    for model in OSDI_MODELS:
        if not (osdi / model).is_file():
            raise BenchError(f"missing OSDI model {osdi / model}")
        lines.append(f"osdi '{osdi / model}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, deck):
    path = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    path.write_text(deck)
    print(f"trim: running {path.name}", flush=True)
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {path.name}, see {log}")
    for pattern in FAILURES:
        match = pattern.search(text)
        if match:
            raise BenchError(f"{path.name}: '{match.group(0).strip()}', see {log}")
    readouts = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "readout":
            try:
                readouts[fields[1]] = float(fields[2])
            except ValueError:
                raise BenchError(f"{path.name}: unreadable value in '{line}'") from None
    return readouts


def require(readouts, name, deck):
    value = readouts.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"{deck}: no value for {name}")
    return value


def subckt_lines(path, name):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, body = None, []
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == name:
            ports = fields[2:]
        elif ports is not None and keyword == ".ends":
            return ports, body
        elif ports is not None:
            body.append(fields)
    raise BenchError(f"no subcircuit {name} in {path}")


def flat_modulator(connections):
    ports, body = subckt_lines(LEVELS, "nilsa_mod")
    if ports != MODULATOR_PORTS:
        raise BenchError(f"nilsa_mod has ports {' '.join(ports)}, expected {' '.join(MODULATOR_PORTS)}")

    lines, integrator = [], None
    for fields in body:
        if fields[0].startswith("."):
            raise BenchError(f"nilsa_mod holds '{' '.join(fields)}', which cannot be flattened")
        if set(fields) & set(RC_NODES):
            raise BenchError(f"nilsa_mod uses a node name of the RC deck: {' '.join(fields)}")
        renamed = [fields[0]] + [token if "=" in token else connections.get(token, token)
                                 for token in fields[1:]]
        if fields[0][0] in "xX" and fields[-1] == "nilsa_int":
            integrator = dict(zip(INTEGRATOR_PORTS, renamed[1:-1]))
        lines.append(" ".join(renamed))
    if integrator is None:
        raise BenchError("nilsa_mod holds no nilsa_int instance")
    return "\n".join(lines), integrator


def trim_deck(header, netlist, stdcell, vdd):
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

    return f"""Nilsa trim with the sequencer in d_cosim
.include {header}
.include {netlist}
.include {LEVELS}
.include {stdcell}
* rshunt gives every node a DC path. Without it the run can stop on a
* too-small timestep at a clock edge.
.options method=gear reltol=1e-4 rshunt=1e12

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
* XMOD stays the first instance, so that it draws the same mismatch as the RC
* deck. inp and inn are left open in trim mode, loaded only by the pad side.
XMOD vdd 0 inp inn clk bit cap2 cap1 cap0 tm_open tm_bypass tm_reset tm_ref tm_big tm_neg nilsa_mod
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
quit
.endc
.end
"""


def rc_deck(header, netlist, code):
    levels = {f"cap{bit}": ("{vdd}" if code >> bit & 1 else "0") for bit in range(3)}
    low = {name: "tie_low" for name in ("clk", "tm_bypass", "tm_reset", "tm_ref", "tm_big", "tm_neg")}
    body, integrator = flat_modulator({"vss": "0", **low})
    outp, outn = integrator["outp"], integrator["outn"]
    vgp, vgn = integrator["vgp"], integrator["vgn"]

    return f"""Nilsa integrator RC at the selected code
.include {header}
.include {netlist}
.include {LEVELS}
.options method=gear reltol=1e-4 rshunt=1e12

* modulator body at the top level
* Its instances come first and in the order of nilsa_mod, so they draw the
* same mismatch as XMOD in the trim deck.
{body}

* supply and fixed levels, loop open, comparator clock low
Vdd vdd 0 {{vdd}}
Vlow tie_low 0 0
Vopen tm_open 0 {{vdd}}
Vcap2 cap2 0 {levels['cap2']}
Vcap1 cap1 0 {levels['cap1']}
Vcap0 cap0 0 {levels['cap0']}

* differential drive through 1 kohm
Vinp source_p 0 DC {{vdd/2}} AC 0.5
Vinn source_n 0 DC {{vdd/2}} AC 0.5 180
Rsp source_p inp 1k
Rsn source_n inn 1k

* DC path for the operating point
* With the loop open the integrator has no DC feedback, so any offset would
* rail it. Each inductor closes the loop at DC through Rrst's value, as the
* reset switch does, and shifts C by under 1e-7 at 10 kHz. A bare inductor
* lets the operating point settle with both outputs near vss.
Lfbp {outn} feedback_p 1e9
Rfbp feedback_p {vgp} 500k
Lfbn {outp} feedback_n 1e9
Rfbn feedback_n {vgn} 500k

.control
save inp inn {outp} {outn}
ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}
let gain = (v({outp}) - v({outn})) / (v(inp) - v(inn))
let value = mag(gain)
echo "readout gain $&value"
let value = 180 / pi * cph(gain)
echo "readout phase $&value"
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
    readouts = run_ngspice(folder, "trim", trim_deck(header, netlist, stdcell, vdd))
    bits = {name: require(readouts, name, "trim") > 0.5 for name in READOUTS}
    end = require(readouts, "time", "trim")
    print(f"trim: sequencer stopped after {end / PERIOD:.1f} clocks", flush=True)
    if not bits["done"]:
        raise BenchError(f"the sequencer did not finish within {MAX_CLOCKS} clocks")
    count_pos = sum(bits[f"count_pos{bit}"] << bit for bit in range(8))
    count_neg = sum(bits[f"count_neg{bit}"] << bit for bit in range(8))
    code = sum(bits[f"code{bit}"] << bit for bit in range(3))
    print(f"trim: counts {count_pos} and {count_neg}, code {code:03b}", flush=True)
    if bits["error"]:
        raise BenchError(f"the sequencer raised error (counts {count_pos} and {count_neg})")

    # Measure RC at the selected code
    readouts = run_ngspice(folder, "rc", rc_deck(header, netlist, code))
    gain = require(readouts, "gain", "rc")
    phase = require(readouts, "phase", "rc")
    print(f"trim: gain {gain:.4g} at {AC_FREQUENCY:g} Hz, phase {phase:.2f} deg", flush=True)
    if gain <= 0:
        raise BenchError(f"rc: gain {gain} is not positive")
    # Rz puts a zero at 252 kHz, which moves |H| by under 0.1% at 10 kHz.
    rc = 1 / (2 * math.pi * AC_FREQUENCY * gain)

    # Compare with the measurement code
    from nilsa_measure.trimcode import rc_error_pct, trim_code
    expected = trim_code(count_pos, count_neg, s_nom)

    print(f"code = {code}")
    print(f"count_pos = {count_pos}")
    print(f"count_neg = {count_neg}")
    print(f"s_counts = {count_pos + count_neg}")
    print(f"rc_s = {rc:.6g}")
    print(f"rc_error_pct = {rc_error_pct(rc, RC_NOMINAL):.4g}")
    print(f"code_agrees = {int(code == expected)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"trim: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
