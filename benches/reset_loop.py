#!/usr/bin/env python3
# Nilsa trim reset loop

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402
from spicerun import BenchError, TimestepError, environment, require  # noqa: E402

PERIOD = 976.5625e-9
EDGE = 5e-9
ASSERT_CLOCK = 32.25

# Transient settings, each after a 'timestep too small' stop of the one before
OPTIONS = ("method=gear reltol=1e-4 trtol=1 rshunt=1e12",
           "method=trap reltol=1e-4 rshunt=1e12",
           "method=gear reltol=5e-5 trtol=1 rshunt=1e12",
           "method=trap reltol=5e-5 rshunt=1e12")

# Cases as the sequencer drives the reset: name, supply ramp, clock at which the trim state is
# applied (0 for applied from the start), clocks in all, and whether the run starts from the
# integrator's outputs and virtual grounds pulled to vss
CASES = (
    ("ramp_1us", 1e-6, 0, 40, False),
    ("ramp_20us", 20e-6, 0, 56, False),
    ("running", 1e-6, ASSERT_CLOCK, 64, False),
    ("from_vss", 1e-6, 0, 40, True),
)


def deck(header, netlist, vdd, options, ramp, assert_clock, clocks, from_vss):
    stop = clocks * PERIOD
    if assert_clock:
        at = assert_clock * PERIOD
        trim = f"VTM tms 0 PWL(0 0 {at:.9g} 0 {at + EDGE:.9g} {vdd})\nRTM tms tm 1k"
    else:
        trim = "RTM vdd tm 10k"
    start = ""
    if from_vss:
        start = (".ic v(xmod.intp)=0 v(xmod.intn)=0 v(xmod.vgp)=0 v(xmod.vgn)=0\n"
                 "* The supply is up at the operating point, and the four nodes are let go at the first step.")
        supply = f"VDD vdd 0 {vdd}"
    else:
        supply = f"VDD vdd 0 PWL(0 0 1u 0 {1e-6 + ramp:.9g} {vdd})"
    last = stop - PERIOD
    run_from, run_to = (assert_clock - 8.25) * PERIOD, (assert_clock - 0.25) * PERIOD
    running = ""
    if assert_clock:
        running = f"""meas tran run_p_min min v(xmod.intp) from={run_from:.9g} to={run_to:.9g}
meas tran run_p_max max v(xmod.intp) from={run_from:.9g} to={run_to:.9g}
meas tran run_n_min min v(xmod.intn) from={run_from:.9g} to={run_to:.9g}
meas tran run_n_max max v(xmod.intn) from={run_from:.9g} to={run_to:.9g}
meas tran run_bits avg v(bit) from={run_from:.9g} to={run_to:.9g}
echo "readout run_p_min $&run_p_min"
echo "readout run_p_max $&run_p_max"
echo "readout run_n_min $&run_n_min"
echo "readout run_n_max $&run_n_max"
echo "readout run_bits $&run_bits"
"""
    return f"""Nilsa trim reset loop
.include {header}
.include {netlist}
.include {spicerun.LEVELS}
.options {options}

* supply
{supply}

* 1.024 MHz clock, 5 ns edges, 1 kohm source, buffered by two inverters on the supply
VCLK clks 0 PULSE(0 {vdd} {PERIOD / 2:.9g} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.9g} {PERIOD:.9g})
RCLK clks clkin 1k
CCLK clkin 0 50f
XB1P clkb clkin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XB1N clkb clkin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XB2P clk clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XB2N clk clkb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* trim state: open, bypass, reference, reset and the big negative tap, as the sequencer leaves IDLE
{trim}
CTM tm 0 20f

* code 010
VLO lo 0 0
RC1 vdd cap1 10k

* modulator with its inputs open, as the trim leaves them, bit loaded by 20 fF
XMOD vdd 0 inp inn clk bit lo cap1 lo tm tm tm tm lo tm lo lo nilsa_mod
CINP inp 0 1p
CINN inn 0 1p
CBIT bit 0 20f
{start}

.control
set num_threads=1
save v(xmod.intp) v(xmod.intn) v(bit)
tran {PERIOD / 50:.9g} {stop:.9g} 0 100n
meas tran end_p avg v(xmod.intp) from={last:.9g} to={stop:.9g}
meas tran end_n avg v(xmod.intn) from={last:.9g} to={stop:.9g}
echo "readout end_p $&end_p"
echo "readout end_n $&end_n"
{running}quit
.endc
.end
"""


def margin(values, vdd):
    """Distance of the nearest of these voltages from either rail."""
    return min(min(value, vdd - value) for value in values)


def main():
    # Yield the cores to the conversion records, whose length sets the time of a whole sign-off run
    os.nice(5)

    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    print(f"reset_loop: corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V", flush=True)

    # Run each case, rerunning a stopped one from the start with the next setting
    margins = []
    for name, ramp, assert_clock, clocks, from_vss in CASES:
        for attempt, options in enumerate(OPTIONS):
            print(f"reset_loop: {name}, {clocks} clocks, {options}", flush=True)
            try:
                values = spicerun.run_checked(folder, name if attempt == 0 else f"{name}_rerun{attempt}",
                                              deck(header, netlist, vdd, options, ramp, assert_clock, clocks,
                                                   from_vss))
                break
            except TimestepError as error:
                if attempt == len(OPTIONS) - 1:
                    raise
                print(f"reset_loop: {error}", flush=True)
        end = [require(values, key, name) for key in ("end_p", "end_n")]
        print(f"reset_loop: {name}: outputs end at {end[0]:.4f} and {end[1]:.4f} V, common mode "
              f"{(end[0] + end[1]) / 2:.4f} V, difference {1e3 * (end[0] - end[1]):.1f} mV", flush=True)
        margins.append(margin(end, vdd))
        if assert_clock:
            span = [require(values, key, name) for key in ("run_p_min", "run_p_max", "run_n_min", "run_n_max")]
            bits = require(values, "run_bits", name)
            print(f"reset_loop: {name}: before the trim state, outputs {span[0]:.4f} to {span[1]:.4f} V and "
                  f"{span[2]:.4f} to {span[3]:.4f} V, bit high {100 * bits / vdd:.0f}% of the time", flush=True)
            margins.append(margin(span, vdd))

    print(f"reset_margin_mv = {1e3 * min(margins):.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"reset_loop: {error}", file=sys.stderr)
        sys.exit(1)
