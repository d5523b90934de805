# ngspice runs for the command benches

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

FAILURES = [re.compile(r"^\s*Error\b", re.MULTILINE)] + [
    re.compile(text, re.IGNORECASE) for text in (
        r"simulation\(s\) aborted", r"timestep too small", r"singular matrix",
        r"too many iterations", r"no simulations run")]
STOPS = [re.compile(text, re.IGNORECASE) for text in (r"timestep too small", r"simulation\(s\) aborted")]


class BenchError(Exception):
    pass


class TimestepError(BenchError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run(folder, name, deck, stops=False):
    """Run one deck in batch mode and return its log text and the CPU seconds it took.

    With stops, a transient that ended early is returned rather than raised,
    whatever the exit code.
    """
    path = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    path.write_text(deck)
    before = os.times()
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    text = log.read_text(errors="replace")
    if result.returncode != 0 and not (stops and stopped(text)):
        raise BenchError(f"ngspice exited with {result.returncode} on {path.name}, see {log}")
    return text, cpu


def first_failure(text):
    """The first line of a log that voids its run, or None."""
    for pattern in FAILURES:
        match = pattern.search(text)
        if match:
            return match.group(0).strip()
    return None


def stopped(text):
    """Whether a transient ended early on a step that would not converge."""
    return any(pattern.search(text) for pattern in STOPS)


def run_checked(folder, name, deck):
    """Run a deck that must run through, and return the values it echoed.

    A 'timestep too small' stop raises TimestepError, so a bench can rerun
    with other settings; any other failure raises BenchError.
    """
    text, _ = run(folder, name, deck, stops=True)
    log = folder / f"{name}.log"
    stop = re.search(r"timestep too small; time = (\S+)", text, re.IGNORECASE)
    if stop:
        raise TimestepError(f"{name}.cir: 'timestep too small' at {stop.group(1).rstrip(',')} s, see {log}")
    failure = first_failure(text)
    if failure:
        raise BenchError(f"{name}.cir: '{failure}', see {log}")
    return readouts(text, name)


def readouts(text, deck):
    """Values the deck echoed as 'readout NAME VALUE' lines."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "readout":
            try:
                found[fields[1]] = float(fields[2])
            except ValueError:
                raise BenchError(f"{deck}: unreadable value in '{line}'") from None
    return found


def require(values, name, deck):
    value = values.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"{deck}: no value for {name}")
    return value


def read_raw(path):
    """Names and a (points, vectors) array of an ascii raw file with real values."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"{path}: not an ascii raw file") from None
    names = [lines[start + index].split()[1] for index in range(count)]

    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(fields[-1])
    if len(numbers) != count * points:
        raise BenchError(f"{path}: {len(numbers)} values, expected {count} x {points}")
    try:
        data = np.array(numbers, dtype=float).reshape(points, count)
    except ValueError:
        raise BenchError(f"{path}: values that are not numbers") from None
    return names, data


def read_columns(path, columns):
    """Rows of a wrdata file written with one time scale and the vector names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing data file {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 2:
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: NaN or infinite values")
    return data


def logical_lines(path):
    """Lines of a netlist without comments, with continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_lines(path, name):
    """Ports and element lines (as token lists) of one subcircuit."""
    ports, body = None, []
    for line in logical_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == name:
            ports = fields[2:]
        elif ports is not None and keyword == ".ends":
            return ports, body
        elif ports is not None:
            body.append(fields)
    raise BenchError(f"no subcircuit {name} in {path}")


def flatten(path, name, connections, reserved=()):
    """The body of a subcircuit as top-level lines, with its ports renamed.

    Returns the lines and, for each instance, its node map by port name of the
    subcircuit it instantiates, so a bench can reach the nets of one level down.
    """
    ports, body = subckt_lines(path, name)
    missing = [port for port in ports if port not in connections]
    if missing:
        raise BenchError(f"{name} has ports {' '.join(missing)} that the bench does not connect")

    lines, instances = [], {}
    for fields in body:
        if fields[0].startswith("."):
            raise BenchError(f"{name} holds '{' '.join(fields)}', which cannot be flattened")
        if set(fields) & set(reserved):
            raise BenchError(f"{name} uses a node name of the bench: {' '.join(fields)}")
        renamed = [fields[0]] + [token if "=" in token else connections.get(token, token)
                                 for token in fields[1:]]
        if fields[0][0] in "xX":
            instances[fields[0].lower()] = (fields[-1], renamed[1:-1])
        lines.append(" ".join(renamed))
    return "\n".join(lines), instances


LEVELS = Path(__file__).resolve().parent.parent / "cells" / "nilsa_mod.spice"
INTEGRATOR = LEVELS.with_name("nilsa_int.spice")
RC_FREQUENCY = 10e3

# Rin times C(010)
RC_NOMINAL = 500e3 * 5.865e-12
RC_NODES = ("source_p", "source_n", "servo_sense", "servo_filter", "tie_low", "tie_high")
PASSIVE = LEVELS.with_name("nilsa_passive.spice")


def detach_resonator(body, instances):
    """The flattened body with the resonator pair's far ends on the opposite passive outputs."""
    sections = [(name, nodes) for name, (cell, nodes) in instances.items() if cell == "nilsa_passive"]
    if len(sections) != 1:
        raise BenchError(f"nilsa_mod holds {len(sections)} nilsa_passive instances, expected one")
    name, nodes = sections[0]
    ports = dict(zip(subckt_lines(PASSIVE, "nilsa_passive")[0], nodes))
    detached = dict(ports, vgp=ports["outn"], vgn=ports["outp"])
    lines, found = [], 0
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name and fields[1:] == list(ports.values()) + ["nilsa_passive"]:
            line = " ".join([fields[0]] + list(detached.values()) + ["nilsa_passive"])
            found += 1
        lines.append(line)
    if found != 1:
        raise BenchError(f"found {found} instance lines of {name} to detach its resonator, expected one")
    return "\n".join(lines)


def integrator_rc_deck(header, netlist, code, control="", resonator=False):
    """AC deck of the integrator's RC at one capacitor code, loop open and clock stopped.

    Unless resonator is set, the passive section's resonator pair is taken off the
    virtual grounds and its far ends tied to the opposite outputs, so it carries no
    current and the gain is that of the integrator alone, as in trim mode. The
    section's bypass stays off, because with it on the operating point of some
    mismatch draws fails and falls back to a railed transient one.

    The modulator's body sits at the top level, its instances first and in the
    order of nilsa_mod, so it draws mismatch as an instance of nilsa_mod placed
    first does. control holds more lines for the end of the control block.
    """
    mod_ports, _ = subckt_lines(LEVELS, "nilsa_mod")
    connections = {port: port for port in mod_ports}
    connections |= {"vss": "0", "tm_open": "tie_high"}
    for port in mod_ports:
        if port == "clk" or (port.startswith("tm_") and port != "tm_open"):
            connections[port] = "tie_low"
    body, instances = flatten(LEVELS, "nilsa_mod", connections, RC_NODES)
    if not resonator:
        body = detach_resonator(body, instances)
    integrator = [nodes for cell, nodes in instances.values() if cell == "nilsa_int"]
    if len(integrator) != 1:
        raise BenchError(f"nilsa_mod holds {len(integrator)} nilsa_int instances, expected one")
    int_ports, _ = subckt_lines(INTEGRATOR, "nilsa_int")
    nodes = dict(zip(int_ports, integrator[0]))
    outp, outn, vgp, vgn = nodes["outp"], nodes["outn"], nodes["vgp"], nodes["vgn"]
    levels = {f"cap{bit}": ("{vdd}" if code >> bit & 1 else "0") for bit in range(3)}

    return f"""Nilsa integrator RC at code {code:03b}
.include {header}
.include {netlist}
.include {LEVELS}
.options method=gear reltol=1e-4 rshunt=1e12

* modulator body at the top level
{body}

* supply and fixed levels, loop open, comparator clock low
Vdd vdd 0 {{vdd}}
Vlow tie_low 0 0
Vhigh tie_high 0 {{vdd}}
Vcap2 cap2 0 {levels['cap2']}
Vcap1 cap1 0 {levels['cap1']}
Vcap0 cap0 0 {levels['cap0']}

* differential drive through 1 kohm
Vinp source_p 0 DC {{vdd/2}} AC 0.5
Vinn source_n 0 DC {{vdd/2}} AC 0.5 180
Rsp source_p inp 1k
Rsn source_n inn 1k

* differential DC servo into the virtual grounds, for the operating point only
* With the loop open the integrator has no DC feedback, so any offset would
* rail it. A resistive path from the outputs back to the virtual grounds would
* also carry the common mode, and at slow the operating point then latches
* with both outputs at vss and the input pair's tail starved. The servo's
* 1e9 s time constant leaves the gain at 10 kHz untouched.
Eservo servo_sense 0 {outp} {outn} 1
Rservo servo_sense servo_filter 1k
Cservo servo_filter 0 1Meg
Gservop {vgp} 0 servo_filter 0 1m
Gservon 0 {vgn} servo_filter 0 1m

.control
save inp inn {outp} {outn}
ac lin 1 {RC_FREQUENCY} {RC_FREQUENCY}
let gain = (v({outp}) - v({outn})) / (v(inp) - v(inn))
let value = mag(gain)
echo "readout gain $&value"
let value = 180 / pi * cph(gain)
echo "readout phase $&value"
{control}
quit
.endc
.end
"""


def rc_from_gain(gain):
    """Integrator RC from its gain magnitude at RC_FREQUENCY.

    Rz puts a zero near 250 kHz, which moves the gain by under 0.1% at 10 kHz.
    """
    if not gain > 0:
        raise BenchError(f"integrator gain {gain} is not positive")
    return 1 / (2 * math.pi * RC_FREQUENCY * gain)
