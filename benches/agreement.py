#!/usr/bin/env python3
# Nilsa model agreement bench

import argparse
import itertools
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import conversion  # noqa: E402
import modelblocks  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError, environment, require  # noqa: E402

LEVELS = (0.25, 0.0, -0.25)
CLOCKS = 256
SKIP = 32
SOURCE_OHMS = 1e3

# Bottom plates of the capacitor array, less their side's letter, and the code bit that switches each in
PLATES = {"z": None, "s0": 0, "s1": 1, "s2": 2}
ARRAY_PATH = "xmod.xint.xnet"

DAC_NODES = ("source_p", "source_n", "sense_p", "sense_n", "dac_p", "dac_n", "held_bit", "held_bitb",
             "tie_low", "servo_sense", "servo_filter")


def progress(message):
    modelblocks.progress("agreement", message)


def name_of(level):
    return "zero" if level == 0 else ("pos" if level > 0 else "neg")


def array_units(netlist):
    """Units of the capacitor array on each bottom plate, counted in the simulated nilsa_intrc."""
    _, body = spicerun.subckt_lines(netlist, "nilsa_intrc")
    units = {}
    for fields in body:
        if fields[0][0] not in "xX" or "cap_cmim" not in fields:
            continue
        terminals = fields[1:3]
        for ground in ("vgp", "vgn"):
            if ground in terminals:
                plate = terminals[1 - terminals.index(ground)]
                units[plate] = units.get(plate, 0) + 1
    for plate in PLATES:
        counts = (units.get(plate + "p", 0), units.get(plate + "n", 0))
        if counts[0] == 0 or counts[0] != counts[1]:
            raise BenchError(f"nilsa_intrc holds {counts[0]} units on {plate}p and {counts[1]} on {plate}n")
    return {plate: units[plate + "p"] for plate in PLATES}


def active_units(units, code):
    return {plate: units[plate] for plate, bit in PLATES.items() if bit is None or code >> bit & 1}


class BalanceRecord(conversion.Record):
    """A record that also keeps the capacitor array's voltages at every clock boundary it ran through."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.nodes = ["xmod.vgp", "xmod.vgn"] + [f"{ARRAY_PATH}.{plate}{side}" for plate in PLATES for side in "pn"]
        self.boundaries = {}

    def run_segment(self, index, first_clock, clocks, options, state):
        complete, end, rows, names, grid = super().run_segment(index, first_clock, clocks, options, state)

        # keep the boundaries of the clocks that simulate() keeps
        kept = clocks if complete else max(0, int(end / conversion.PERIOD) - 1)
        missing = [node for node in self.nodes if f"v({node})" not in names]
        if missing:
            raise BenchError(f"{self.name}_{index}.raw holds no {' '.join(missing)}")
        columns = [names.index(f"v({node})") for node in self.nodes]
        for clock in range(kept + 1):
            self.boundaries.setdefault(first_clock + clock, dict(zip(self.nodes, grid[2 * clock, columns])))
        return complete, end, rows, names, grid

    def array_voltage(self, clock, units):
        """Differential voltage across the active array at a boundary, each unit weighted by its count."""
        if clock not in self.boundaries:
            raise BenchError(f"{self.name} holds no state at the boundary of clock {clock}")
        voltages = self.boundaries[clock]
        total = sum(units.values())
        result = 0.0
        for plate, count in units.items():
            positive = voltages["xmod.vgp"] - voltages[f"{ARRAY_PATH}.{plate}p"]
            negative = voltages["xmod.vgn"] - voltages[f"{ARRAY_PATH}.{plate}n"]
            result += count * (positive - negative) / total
        return result


def dac_lead(rows, vdd):
    """Share of a period from a clock boundary to the bit's change at the latch output, median of every change."""
    time, bit = rows[:, 0], rows[:, 1] - vdd / 2
    changes = np.flatnonzero(np.sign(bit[1:]) != np.sign(bit[:-1]))
    if changes.size == 0:
        raise BenchError("the bit never changes, so the DAC's edge cannot be placed")
    crossing = time[changes] - bit[changes] * (time[changes + 1] - time[changes]) / (bit[changes + 1] - bit[changes])
    lead = float(np.median(np.mod(crossing / conversion.PERIOD, 1.0)))
    if not 0.2 < lead < 0.45:
        raise BenchError(f"the bit changes {lead:.3f} of a period after the boundary, expected just after 0.25")
    return lead


def dac_deck(header, netlist, vdd, code, level, bit):
    """Operating point of nilsa_mod at the top level with the DAC's bit held and probes at its outputs.

    The DAC's vgp and vgn pins are moved onto 0 V sources from the virtual
    grounds, and its bit and bitb onto fixed levels, so the latch no longer
    drives it. A 0 V source sits between each 1 kohm input resistor and inp or
    inn, so Rin follows from the voltage across it and its own current.
    """
    mod_ports, _ = spicerun.subckt_lines(spicerun.LEVELS, "nilsa_mod")
    connections = {port: port for port in mod_ports}
    connections |= {"vss": "0", "clk": "tie_low"}
    for port in mod_ports:
        if port.startswith("tm_"):
            connections[port] = "tie_low"
    body, instances = spicerun.flatten(spicerun.LEVELS, "nilsa_mod", connections, DAC_NODES)

    # integrator outputs for the servo
    integrator = [nodes for cell, nodes in instances.values() if cell == "nilsa_int"]
    if len(integrator) != 1:
        raise BenchError(f"nilsa_mod holds {len(integrator)} nilsa_int instances, expected one")
    int_ports, _ = spicerun.subckt_lines(spicerun.INTEGRATOR, "nilsa_int")
    nodes = dict(zip(int_ports, integrator[0]))
    outp, outn, vgp, vgn = nodes["outp"], nodes["outn"], nodes["vgp"], nodes["vgn"]

    # DAC pins onto the probes and the held bit
    dac_ports, _ = spicerun.subckt_lines(netlist, "nilsa_dac")
    moved = {"vgp": "dac_p", "vgn": "dac_n", "bit": "held_bit", "bitb": "held_bitb"}
    lines, found = [], 0
    for line in body.splitlines():
        fields = line.split()
        if fields[-1] == "nilsa_dac":
            found += 1
            pins = [moved.get(port, node) for port, node in zip(dac_ports, fields[1:-1])]
            if fields[1 + dac_ports.index("vgp")] != vgp or fields[1 + dac_ports.index("vgn")] != vgn:
                raise BenchError("the DAC in nilsa_mod does not sit on the integrator's virtual grounds")
            line = " ".join([fields[0]] + pins + [fields[-1]])
        lines.append(line)
    if found != 1:
        raise BenchError(f"nilsa_mod holds {found} nilsa_dac instances, expected one")
    levels = {f"cap{index}": (vdd if code >> index & 1 else 0.0) for index in range(3)}
    high, low = (vdd, 0.0) if bit else (0.0, vdd)

    return f"""Nilsa DAC full scale at {level:+.3f} V with the bit held {'high' if bit else 'low'}
.include {header}
.include {netlist}
.include {spicerun.LEVELS}
.options method=gear reltol=1e-4 rshunt=1e12

* modulator body at the top level, DAC rewired
{chr(10).join(lines)}

* supply, fixed levels, comparator clock low
Vdd vdd 0 {vdd}
Vlow tie_low 0 0
Vcap2 cap2 0 {levels['cap2']}
Vcap1 cap1 0 {levels['cap1']}
Vcap0 cap0 0 {levels['cap0']}
Vbit held_bit 0 {high}
Vbitb held_bitb 0 {low}

* DAC current probes
Vdacp {vgp} dac_p 0
Vdacn {vgn} dac_n 0

* differential input through 1 kohm, with current probes
Vinp source_p 0 {vdd / 2 + level / 2:.12g}
Vinn source_n 0 {vdd / 2 - level / 2:.12g}
Rsp source_p sense_p {SOURCE_OHMS:g}
Rsn source_n sense_n {SOURCE_OHMS:g}
Vsensep sense_p inp 0
Vsensen sense_n inn 0

* differential DC servo into the virtual grounds, as in loop_stb
* The capacitor array blocks DC, so without it the held bit would rail the integrator.
Eservo servo_sense 0 {outp} {outn} 1
Rservo servo_sense servo_filter 1k
Cservo servo_filter 0 1meg
Gservop {vgp} 0 servo_filter 0 20u
Gservon 0 {vgn} servo_filter 0 20u

.control
op
let value = i(Vdacp)
echo "readout dac_p $&value"
let value = i(Vdacn)
echo "readout dac_n $&value"
let value = (v(inp) - v({vgp})) / i(Vsensep)
echo "readout rin_p $&value"
let value = (v(inn) - v({vgn})) / i(Vsensen)
echo "readout rin_n $&value"
let value = (v(inp) - v({vgp}) - v(inn) + v({vgn})) / (i(Vsensep) - i(Vsensen))
echo "readout rin $&value"
let value = v({outp}) - v({outn})
echo "readout output $&value"
quit
.endc
.end
"""


def dac_full_scale(folder, header, netlist, vdd, code):
    """Full scale as Rin times the DAC's differential current, each from operating points of the records' netlist.

    One point runs at the positive level with the bit high and one at the
    negative level with the bit low. The DAC's differential current is the
    sink's plus the source's, and its mean over the two bit states sets full
    scale (their difference is an offset). Rin is the differential voltage
    across the input resistors over the difference of their currents, so a
    leakage common to inp and inn cancels.
    """
    currents, resistors = [], []
    for level, bit in ((LEVELS[0], 1), (LEVELS[-1], 0)):
        name = f"dac_{name_of(level)}"
        values = spicerun.run_checked(folder, name, dac_deck(header, netlist, vdd, code, level, bit))
        into_p, into_n = require(values, "dac_p", name), require(values, "dac_n", name)
        output = require(values, "output", name)
        differential = (into_p - into_n) * (1 if bit else -1)
        if not differential > 0 or abs(output) > 0.2:
            raise BenchError(f"{name}: differential DAC current {differential * 1e6:.4f} uA, "
                             f"integrator outputs {output * 1e3:.1f} mV apart")
        sink, source = (into_p, -into_n) if bit else (into_n, -into_p)
        sides = (require(values, "rin_p", name), require(values, "rin_n", name))
        rin = require(values, "rin", name)
        progress(f"bit {'high' if bit else 'low'} at {level:+.3f} V: sink {sink * 1e6:.4f} uA, "
                 f"source {source * 1e6:.4f} uA, Rin {rin / 1e3:.3f} kohm ({sides[0] / 1e3:.3f} and "
                 f"{sides[1] / 1e3:.3f} kohm a side)")
        currents.append(differential)
        resistors.append(rin)
    return float(np.mean(currents) * np.mean(resistors)), float(np.mean(resistors))


def main(argv=None):
    from nilsa_measure.bitstream import sample_bits
    from nilsa_measure.sndr import balanced_full_scale, density, full_scale, window_density

    # Yield the cores to the conversion records, whose length sets the time of a whole sign-off run
    os.nice(5)

    parser = argparse.ArgumentParser(prog="agreement")
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--skip", type=int, default=SKIP)
    args = parser.parse_args(argv)
    if args.skip < 1:
        raise BenchError("the balanced window needs the bit before it, so skip at least one clock")

    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    progress(f"corner {environment('SIGNOFF_CORNER')}, vdd {vdd} V")

    # Size the model from the corner's block runs
    parameters, code, figures = modelblocks.block_parameters("agreement", folder, header, netlist, vdd)

    # Take Rin*C at the records' code
    # C scales with the active units, and the block runs' AC run at code 010 gives Rin*C(010).
    rc010 = figures["rc010_us"] * 1e-6
    units = array_units(netlist)
    active = active_units(units, code)
    rc = rc010 * sum(active.values()) / sum(active_units(units, 0b010).values())
    progress(f"Rin*C is {rc010 * 1e6:.5f} us at code 010 and {rc * 1e6:.5f} us at code {code:03b} "
             f"({sum(active.values())} units a side)")

    # Run each DC level on the transistors and on the noiseless model
    # The transistor transient is noiseless, so the model runs without its noise sources.
    total = args.skip + args.clocks
    period = conversion.PERIOD
    starts = range(max(1, args.skip // 2), args.skip + 1)
    origin = starts[0] - 1
    densities, records, cpu, reruns = {}, {}, 0.0, 0
    for level in LEVELS:
        name = name_of(level)
        progress(f"transistors at {level:+.3f} V, code {code:03b}, {args.skip} + {args.clocks} clocks")
        record = BalanceRecord(folder, f"dc_{name}", header, netlist, vdd, code, 64, level, 0.0, 0.0)
        rows = record.simulate(total)
        record.write(folder / f"bits_{name}.txt", rows)
        cpu += record.cpu
        reruns += record.reruns
        bits = sample_bits(rows[:, 0], rows[:, 1], (0.75 + origin) * period, period, total - origin, vdd / 2,
                           swing=vdd)
        transistor_bits = bits[args.skip - origin:]
        records[level] = (record, bits, dac_lead(rows, vdd))
        progress(f"model at {level:+.3f} V")
        model_bits = modelblocks.run_model(folder, f"model_{name}", parameters, code, total, level=level,
                                           noise=False)[args.skip:]
        densities[level] = (density(transistor_bits), density(model_bits))
        progress(f"density at {level:+.3f} V: transistors {densities[level][0]:+.5f}, model {densities[level][1]:+.5f}")

    # Balance each DC window on the charge that the integrator kept
    # The DAC plays the bit sampled before the window's first boundary until the falling
    # edge after it, so that bit counts for the lead and the window's last bit for the rest.
    ends = (LEVELS[0], LEVELS[-1])

    def window(level, first):
        record, bits, lead = records[level]
        change = record.array_voltage(first + args.clocks, active) - record.array_voltage(first, active)
        return window_density(bits[first - 1 - origin:first + args.clocks - origin], lead), change

    def balanced(firsts):
        figures = []
        for level, first in zip(ends, firsts):
            figures += [level, *window(level, first)]
        return balanced_full_scale(*figures, rc, args.clocks, period)

    def raw(first):
        return full_scale(*(value for level in ends for value in
                            (level, density(records[level][1][first - origin:first - origin + args.clocks]))))

    # Pick for each level the latest window whose last bit equals the bit before it
    # The DAC then switches as often one way as the other within the window, so the charge
    # of its edges cancels. Each edge moves more charge than its lead alone accounts for,
    # because the virtual grounds settle after it, and a window of unequal ends kept
    # 0.2 to 0.4 mV of that in full scale at fast.
    choices = {}
    for level in ends:
        bits = records[level][1]
        choices[level] = [first for first in starts
                          if bits[first - 1 - origin] == bits[first + args.clocks - 1 - origin]] or [args.skip]
    firsts = [choices[level][-1] for level in ends]
    scale, charges = balanced(firsts)

    # Report each correction as the density it adds to the record's own
    corrections = {}
    for level, first, charge in zip(ends, firsts, charges):
        weighted, change = window(level, first)
        corrections[level] = weighted + charge - densities[level][0]
        progress(f"at {level:+.3f} V the window starts at clock {first}, the array moves {change * 1e3:+.3f} mV "
                 f"over it and the DAC's density is {weighted:+.6f}, so the density {densities[level][0]:+.6f} "
                 f"gains {corrections[level]:+.6f}, {charge:+.6f} of it from the charge")

    # Show how both figures follow the windows' starts
    spread = [balanced(pair)[0] for pair in itertools.product(*choices.values())]
    raw_spread = [raw(first) for first in starts]
    progress(f"windows starting at clock {starts[0]} to {starts[-1]}: balanced {min(spread):.5f} to {max(spread):.5f} V "
             f"over {len(spread)} pairs of equal ends, raw {min(raw_spread):.5f} to {max(raw_spread):.5f} V")

    # Full scale from the DAC currents and Rin in the records' netlist
    scale_dac, rin = dac_full_scale(folder, header, netlist, vdd, code)
    progress(f"DAC full scale {scale_dac:.5f} V with Rin {rin / 1e3:.3f} kohm; the records see "
             f"{SOURCE_OHMS / 1e3:g} kohm more in series, {scale_dac * (rin + SOURCE_OHMS) / rin:.5f} V")

    # Density error in % of full scale, since a density of 1 is full scale
    error = max(abs(model - transistor) for transistor, model in densities.values()) * 100
    raw_scale = full_scale(LEVELS[0], densities[LEVELS[0]][0], LEVELS[-1], densities[LEVELS[-1]][0])
    model_scale = full_scale(LEVELS[0], densities[LEVELS[0]][1], LEVELS[-1], densities[LEVELS[-1]][1])
    for level in LEVELS:
        print(f"density_{name_of(level)} = {densities[level][0]:.5f}")
        print(f"model_density_{name_of(level)} = {densities[level][1]:.5f}")
    for level in ends:
        print(f"density_correction_{name_of(level)} = {corrections[level]:.6f}")
    print(f"offset_mv = {densities[0.0][0] * scale * 1e3:.3f}")
    print(f"full_scale_v = {scale:.6f}")
    print(f"full_scale_raw_v = {raw_scale:.5f}")
    print(f"full_scale_dac_v = {scale_dac:.6f}")
    print(f"model_full_scale_v = {model_scale:.5f}")
    print(f"density_error_pct_fs = {error:.3f}")
    print(f"segments_rerun = {reruns}")
    print(f"cpu_s_per_clock = {cpu / (len(LEVELS) * total):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"agreement: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
