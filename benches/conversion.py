#!/usr/bin/env python3
# Nilsa conversion bench

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))

import modelblocks  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError  # noqa: E402

PERIOD = 976.5625e-9
FS = 1 / PERIOD
EDGE = 5e-9
BAND_HZ = 8000.0
SINE_PEAK = 0.25
MAX_STEP = 100e-9

# Transient settings, cheapest first
# A segment that stops is rerun from its last good boundary with the next
# setting, because a rerun that changes only the step stops at the same edge.
SETTINGS = (
    "method=trap reltol=1e-4",
    "method=gear reltol=1e-4 trtol=1",
    "method=gear reltol=5e-5 trtol=1",
)
RECOVERY_CLOCKS = 4

# The restart check runs ten times tighter than the records, because at reltol = 1e-4
# the step control alone moves the integrator outputs by up to about 60 uV between two
# runs, more than the 50 uV that the check allows the restart.
RESTART_SETTING = "method=trap reltol=1e-5"

# Nodes that the bench's own sources drive
DRIVEN = {"vdd", "clks", "insp", "insn", "cap2", "cap1", "cap0", "tmoff", "mark"}
RECORDED = ("bit", "xmod.intp", "xmod.intn")
RESTING = ("xmod.vgp", "xmod.vgn", "xmod.intp", "xmod.intn", "xmod.pasp", "xmod.pasn")


def progress(message):
    print(f"conversion: {message}", flush=True)


class Record:
    """A transient of the whole modulator run in segments that restart from node voltages.

    Segment boundaries lie a quarter period after a rising clock edge, where
    nothing switches. Clock j of the record spans the boundaries j and j + 1,
    and its bit is read at the rising edge that ends it, half a period after
    the D-latch passed it on.
    """

    def __init__(self, folder, name, header, netlist, vdd, code, segment_clocks, differential, peak, signal_hz,
                 duty=0.5, peaks=(), marks=False):
        self.folder, self.name = folder, name
        self.header, self.netlist, self.vdd = header, netlist, vdd
        self.code, self.segment_clocks = code, segment_clocks
        self.differential, self.peak, self.signal_hz = differential, peak, signal_hz
        self.duty = duty
        # Time points forced onto every segment boundary, for comparisons at the boundaries
        self.marks = marks
        # (first clock, peak) pairs where the sine's peak changes, at segment boundaries
        self.peaks = sorted(peaks)
        self.runs = 0
        self.reruns = 0
        self.cpu = 0.0

    def peak_at(self, clock):
        return ([self.peak] + [peak for first, peak in self.peaks if first <= clock])[-1]

    def next_change(self, clock):
        return min([first for first, _ in self.peaks if first > clock], default=None)

    def deck(self, index, first_clock, clocks, options, state):
        start = (first_clock + 0.25) * PERIOD
        phase = 360.0 * math.fmod(self.signal_hz * start, 1.0)
        peak = self.peak_at(first_clock)
        high = self.duty * PERIOD
        vcm = self.vdd / 2
        pins = {f"cap{bit}": (self.vdd if self.code >> bit & 1 else 0.0) for bit in range(3)}
        if state is None:
            # Start the first segment with the DAC's fast-start timer released and
            # the loop filter at rest, as after a reset, so the record holds neither
            # the release nor a recovery from a railed integrator.
            rest = {node: vcm for node in RESTING}
            initial = "\n".join([f".ic v(xmod.xdac.timer)={self.vdd}"]
                                 + [f".ic v({node})={value:.12g}" for node, value in rest.items()])
        else:
            initial = "\n".join(f".ic v({node})={value:.12g}" for node, value in state.items())
        tm_ports = " ".join(["tmoff"] * 8)
        stop = clocks * PERIOD

        return f"""Nilsa conversion {self.name} segment {index}
.include {self.header}
.include {self.netlist}
.include {spicerun.LEVELS}
.options {options} rshunt=1e12

* supply
VDD vdd 0 {self.vdd}

* 1.024 MHz clock, 5 ns edges, 1 kohm source and 50 fF of wiring
* The segment starts a quarter period after a rising edge, with the clock high.
VCLK clks 0 PULSE({self.vdd} 0 {high - PERIOD / 4:.12g} {EDGE} {EDGE} {PERIOD - high - EDGE:.12g} {PERIOD:.12g})
RCLK clks clk 1k
CCLK clk 0 50f

* differential input, 1 kohm and 10 pF source per side
VINP insp 0 SIN({vcm + self.differential / 2:.12g} {peak / 2:.12g} {self.signal_hz:.12g} 0 0 {phase:.12f})
VINN insn 0 SIN({vcm - self.differential / 2:.12g} {-peak / 2:.12g} {self.signal_hz:.12g} 0 0 {phase:.12f})
RINP insp inp 1k
RINN insn inn 1k
CINP inp 0 10p
CINN inn 0 10p

* capacitor code, trim mode off
VC2 cap2 0 {pins['cap2']}
VC1 cap1 0 {pins['cap1']}
VC0 cap0 0 {pins['cap0']}
VTM tmoff 0 0

{self.mark_source()}
* modulator, bit loaded by a 20 fF digital input
XMOD vdd 0 inp inn clk bit cap2 cap1 cap0 {tm_ports} nilsa_mod
CBIT bit 0 20f

* starting state
{initial}

.control
tran {PERIOD / 2:.12g} {stop:.12g} 0 {MAX_STEP}
let last = length(time) - 1
let end_time = time[last]
print end_time
set wr_singlescale
set wr_vecnames
wrdata {self.name}_{index}.txt {' '.join(f'v({node})' for node in RECORDED)}
linearize
set filetype=ascii
write {self.name}_{index}.raw
.endc
.end
"""

    def mark_source(self):
        """A triangle whose corners put a breakpoint on every boundary, or nothing."""
        if not self.marks:
            return ""
        return (f"* breakpoints on the boundaries\nVMARK mark 0 PULSE(0 1 0 {PERIOD / 2:.12g} {PERIOD / 2:.12g} 0 "
                f"{PERIOD:.12g})\nRMARK mark 0 1meg\n")

    def run_segment(self, index, first_clock, clocks, options, state):
        """Run one segment; return its end time, recorded rows and linearised node data."""
        text, cpu = spicerun.run(self.folder, f"{self.name}_{index}", self.deck(index, first_clock, clocks, options, state), stops=True)
        self.runs += 1
        self.cpu += cpu
        end = None
        for line in text.splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[0] == "end_time" and fields[1] == "=":
                end = float(fields[2])
        failure = spicerun.first_failure(text)
        if failure and not spicerun.stopped(text):
            raise BenchError(f"segment {index}: '{failure}', see {self.folder / f'{self.name}_{index}.log'}")
        if end is None:
            raise BenchError(f"segment {index} printed no end time, see {self.folder / f'{self.name}_{index}.log'}")
        rows = spicerun.read_columns(self.folder / f"{self.name}_{index}.txt", 1 + len(RECORDED))
        # Drop the earlier of two points that wrdata prints with the same time. Steps of a few
        # femtoseconds at a breakpoint fall below its printed precision.
        rows = rows[np.append(np.diff(rows[:, 0]) > 0, True)]
        names, grid = spicerun.read_raw(self.folder / f"{self.name}_{index}.raw")
        complete = not spicerun.stopped(text) and end >= clocks * PERIOD * (1 - 1e-9)
        return complete, end, rows, names, grid

    @staticmethod
    def state_at(names, grid, point):
        """Node voltages at one point of the linearised grid, without device-internal nodes."""
        state = {}
        for column, name in enumerate(names):
            if not (name.startswith("v(") and name.endswith(")")):
                continue
            node = name[2:-1]
            if "#" in node or node in DRIVEN:
                continue
            state[node] = grid[point, column]
        return state

    def simulate(self, clocks):
        """Rows of time, bit and integrator outputs over the whole record, time from its start."""
        pieces = []
        state, setting, done, index = None, 0, 0, 0
        while done < clocks:
            length = min(self.segment_clocks if setting == 0 else RECOVERY_CLOCKS, clocks - done)
            change = self.next_change(done)
            if change is not None:
                length = min(length, change - done)
            options = SETTINGS[setting]
            complete, end, rows, names, grid = self.run_segment(index, done, length, options, state)

            # keep the whole clocks finished before the stop, less one
            kept = length if complete else max(0, int(end / PERIOD) - 1)
            if kept:
                within = rows[:, 0] <= kept * PERIOD
                piece = rows[within] if not pieces else rows[within][1:]
                pieces.append(piece + np.array([done * PERIOD] + [0.0] * len(RECORDED)))
                state = self.state_at(names, grid, 2 * kept)
            progress(f"segment {index}: clocks {done} to {done + kept} of {clocks} with {options}"
                     + ("" if complete else f", stopped at {end * 1e6:.3f} us into the segment"))

            if complete:
                setting = 0
            else:
                self.reruns += 1
                if kept == 0 and setting == len(SETTINGS) - 1:
                    raise BenchError(f"segment {index} stopped within its first clock with every setting")
                setting = min(setting + 1, len(SETTINGS) - 1) if kept == 0 else 1
            done += kept
            index += 1
        return np.concatenate(pieces)

    def write(self, path, rows):
        header = "time " + " ".join(f"v({node})" for node in RECORDED)
        np.savetxt(path, rows, fmt="%.12e", header=header, comments="")


def restart_check(record, clocks):
    """Bits and integrator outputs of one stretch run whole and its second half run again from a restart.

    The second half restarts from the whole run's own node voltages at the middle
    boundary. A separate first-half run is not used, because a run that stops at
    the middle takes other time steps and already differs from the whole run by
    some tens of uV there, whatever the restart does.
    """
    from nilsa_measure.bitstream import sample_bits

    half = clocks // 2
    options = RESTART_SETTING
    runs = [record.run_segment(0, 0, clocks, options, None)]
    if not runs[0][0]:
        raise BenchError(f"the stretch stopped at {runs[0][1] * 1e6:.3f} us with {options}, so it does not run through")
    _, _, _, names, grid = runs[0]
    runs.append(record.run_segment(1, half, clocks - half, options, record.state_at(names, grid, 2 * half)))
    for number, (complete, end, *_) in enumerate(runs):
        if not complete:
            raise BenchError(f"run {number} stopped at {end * 1e6:.3f} us with {options}, so the stretch does not run through")

    def bits(run, count):
        rows = run[2]
        return sample_bits(rows[:, 0], rows[:, 1], 0.75 * PERIOD, PERIOD, count, record.vdd / 2, swing=record.vdd)

    whole = bits(runs[0], clocks)
    pieces = np.concatenate([whole[:half], bits(runs[1], clocks - half)])
    errors = int(np.count_nonzero(whole != pieces))

    # Compare at the boundaries after the restart, a quarter period after each
    # rising edge, where both runs have a time point of their own. Between time
    # points the two runs interpolate the integrator differently by up to about
    # 80 uV.
    names_whole, grid_whole = runs[0][3], runs[0][4]
    names_after, grid_after = runs[1][3], runs[1][4]
    deviation = 0.0
    for node in RECORDED[1:]:
        column_whole = names_whole.index(f"v({node})")
        column_after = names_after.index(f"v({node})")
        difference = grid_whole[2 * half:2 * clocks + 1:2, column_whole] - grid_after[:2 * (clocks - half) + 1:2, column_after]
        deviation = max(deviation, float(np.abs(difference).max()))
    end_whole = record.state_at(names_whole, grid_whole, 2 * clocks)
    end_after = record.state_at(names_after, grid_after, 2 * (clocks - half))
    end_deviation = max(abs(end_whole[node] - end_after[node]) for node in end_whole)
    progress(f"restart after {half} clocks: {errors} of {clocks} bits differ, integrator outputs within "
             f"{deviation * 1e6:.2f} uV, every node within {end_deviation * 1e6:.2f} uV at the end")
    return errors, deviation, end_deviation


def peak_per_side(rows, skip, vcm):
    """Largest excursion of each integrator output from mid-supply after the settling clocks."""
    kept = rows[rows[:, 0] >= skip * PERIOD]
    return tuple(float(np.abs(kept[:, column] - vcm).max()) for column in (2, 3))


def overload_recovery(rows, vdd, skip, rise, fall):
    """Print how the loop leaves an overload: the clocks after the input's return until
    both integrator outputs stay within 10% above their peak before it, and the
    longest run of equal bits after the return."""
    from nilsa_measure.bitstream import sample_bits

    clock = np.floor(rows[:, 0] / PERIOD).astype(int)
    excursion = np.abs(rows[:, 2:4] - vdd / 2).max(axis=1)
    before = float(excursion[(clock >= skip) & (clock < rise)].max())
    during = float(excursion[(clock >= rise) & (clock < fall)].max())
    count = int((rows[-1, 0] - 0.75 * PERIOD) / PERIOD) + 1
    last = count - 1
    outside = sorted(set(clock[(clock >= fall) & (clock <= last) & (excursion > 1.1 * before)]))
    recovery = (outside[-1] + 1 - fall) if outside else 0
    if outside and outside[-1] == last:
        recovery = -1
    bits = sample_bits(rows[:, 0], rows[:, 1], 0.75 * PERIOD, PERIOD, count, vdd / 2, swing=vdd)[fall:]
    edges = np.flatnonzero(np.diff(bits) != 0)
    runs = np.diff(np.concatenate([[-1], edges, [len(bits) - 1]]))
    progress(f"integrator peak {before:.3f} V per side before the overload, {during:.3f} V during it")
    print(f"int_peak_before_v = {before:.4f}")
    print(f"int_peak_overload_v = {during:.4f}")
    print(f"recovery_clocks = {recovery}")
    print(f"longest_run_after = {int(runs.max())}")


def capacitor_code(text):
    if len(text) != 3 or set(text) - {"0", "1"}:
        raise argparse.ArgumentTypeError(f"'{text}' is not a code of three bits, such as 011")
    return int(text, 2)


def measure_rc(folder, header, netlist):
    values = spicerun.run_checked(folder, "rc", spicerun.integrator_rc_deck(header, netlist, 0b010))
    return spicerun.rc_from_gain(spicerun.require(values, "gain", "rc"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="conversion")
    parser.add_argument("--clocks", type=int, default=2048, help="analysed clocks of the sine record")
    parser.add_argument("--skip", type=int, default=64, help="settling clocks before the record")
    parser.add_argument("--signal-bin", type=int, default=7, help="sine frequency in bins of the record")
    parser.add_argument("--dc", type=float, help="run DC records at plus and minus this differential input instead")
    parser.add_argument("--segment", type=int, default=64, help="clocks a segment")
    parser.add_argument("--restart-check", type=int, metavar="CLOCKS",
                        help="compare this many clocks of the sine record run whole and as two restarted halves")
    parser.add_argument("--duty", type=float, default=0.5, help="share of the clock period spent high")
    parser.add_argument("--overload", type=float, metavar="PEAK",
                        help="raise the sine to this peak over the middle half of the record, then measure the recovery")
    parser.add_argument("--code", type=capacitor_code, metavar="BITS",
                        help="capacitor code in binary, such as 011, in place of the trim rule's")
    args = parser.parse_args(argv)

    from nilsa_measure.cli import main as measure_main
    from nilsa_measure.trimcode import code_for_rc

    folder = Path(spicerun.environment("SIGNOFF_DIR"))
    header = spicerun.environment("SIGNOFF_HEADER")
    netlist = spicerun.environment("SIGNOFF_NETLIST")
    vdd = float(spicerun.environment("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    progress(f"corner {spicerun.environment('SIGNOFF_CORNER')}, vdd {vdd} V")

    # Pick the code by the trim rule from the RC at code 010
    rc = measure_rc(folder, header, netlist)
    code = code_for_rc(rc, spicerun.RC_NOMINAL)
    progress(f"RC at code 010 is {rc * 1e6:.4f} us, {100 * (rc / spicerun.RC_NOMINAL - 1):+.2f}% from nominal, so code {code:03b}")
    print(f"rc010_us = {rc * 1e6:.5f}")
    if args.code is not None:
        progress(f"running at the given code {args.code:03b} in place of the rule's {code:03b}")
        print(f"rule_code = {code}")
        code = args.code
    print(f"code = {code}")

    records, info = [], [f"period {PERIOD!r}", f"vdd {vdd!r}"]
    if args.restart_check:
        signal_hz = args.signal_bin * FS / args.clocks
        record = Record(folder, "restart", header, netlist, vdd, code, args.segment, 0.0, SINE_PEAK, signal_hz,
                        marks=True)
        errors, deviation, end_deviation = restart_check(record, args.restart_check)
        print(f"bit_errors = {errors}")
        print(f"max_deviation_uv = {deviation * 1e6:.3f}")
        print(f"end_deviation_uv = {end_deviation * 1e6:.3f}")
        return 0
    if args.overload:
        signal_hz = args.signal_bin * FS / args.clocks
        rise, fall = args.skip + args.clocks // 4, args.skip + 3 * args.clocks // 4
        record = Record(folder, "overload", header, netlist, vdd, code, args.segment, 0.0, SINE_PEAK, signal_hz,
                        args.duty, [(rise, args.overload), (fall, SINE_PEAK)])
        progress(f"sine of {SINE_PEAK} V peak at {signal_hz:.3f} Hz, {args.overload} V peak from clock {rise} to {fall}")
        rows = record.simulate(args.skip + args.clocks)
        record.write(folder / "bits_overload.txt", rows)
        overload_recovery(rows, vdd, args.skip, rise, fall)
        print(f"cpu_s_per_clock = {record.cpu / (args.skip + args.clocks):.3f}")
        return 0
    if args.dc is None:
        signal_hz = args.signal_bin * FS / args.clocks

        # Start the model's figures for the same record beside the transient, which takes far longer
        pool = ThreadPoolExecutor(max_workers=1)
        companion = pool.submit(modelblocks.record_companion, "conversion", folder, header, netlist, vdd, code,
                                args.clocks, args.skip, args.signal_bin)
        pool.shutdown(wait=False)
        record = Record(folder, "sine", header, netlist, vdd, code, args.segment, 0.0, SINE_PEAK, signal_hz, args.duty)
        progress(f"sine of {SINE_PEAK} V peak at {signal_hz:.3f} Hz, {args.skip} + {args.clocks} clocks, "
                 f"clock high {100 * args.duty:.0f}% of the period")
        rows = record.simulate(args.skip + args.clocks)
        records.append(record)
        record.write(folder / "bits_sine.txt", rows)
        info += [f"t0 {0.75 * PERIOD!r}", f"skip {args.skip}", f"clocks {args.clocks}", f"signal_hz {signal_hz!r}"]
        positive, negative = peak_per_side(rows, args.skip, vdd / 2)
        print(f"int_peak_p_v = {positive:.4f}")
        print(f"int_peak_n_v = {negative:.4f}")
    else:
        for sign, name in ((1, "pos"), (-1, "neg")):
            record = Record(folder, f"dc_{name}", header, netlist, vdd, code, args.segment, sign * args.dc, 0.0, 0.0)
            progress(f"DC record at {sign * args.dc:+.3f} V, {args.skip} + {args.clocks} clocks")
            rows = record.simulate(args.skip + args.clocks)
            records.append(record)
            record.write(folder / f"bits_{name}.txt", rows)
        info += [f"dc_volts {args.dc!r}", f"dc_t0 {0.75 * PERIOD!r}", f"dc_clocks {args.clocks}", f"dc_skip {args.skip}"]

    # Take the figures from the measurement code
    (folder / "run_info.txt").write_text("\n".join(info) + "\n")
    if measure_main(["conversion", str(folder)]) != 0:
        raise BenchError("the measurement of the records failed")

    # Split the harmonics from the noise, and set the model's figures for the same record beside it
    if args.dc is None:
        from nilsa_measure.bitstream import sample_bits
        from nilsa_measure.harmonics import harmonic_split

        bits = sample_bits(rows[:, 0], rows[:, 1], (0.75 + args.skip) * PERIOD, PERIOD, args.clocks, vdd / 2,
                           swing=vdd)
        harmonics, without = harmonic_split(bits, FS, BAND_HZ, signal_hz)
        for order, level in harmonics.items():
            print(f"hd{order}_dbc = {level:.2f}")
        print(f"sndr_without_harmonics_db = {without:.3f}")
        progress("the model's figures for the same tone, length and code at this corner")
        for name, value in companion.result().items():
            print(f"{name} = {value:.3f}")

    clocks = sum(args.skip + args.clocks for _ in records)
    cpu = sum(record.cpu for record in records)
    print(f"segments = {sum(record.runs for record in records)}")
    print(f"segments_rerun = {sum(record.reruns for record in records)}")
    print(f"cpu_s_per_clock = {cpu / clocks:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"conversion: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
