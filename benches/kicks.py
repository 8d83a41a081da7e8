"""Start-up kicks for the benches: seeded white current across each tank, then nothing.

A piecewise-linear current of 2 uA rms in 10 ps steps (about 8 pA/rtHz, the tank's and the
pair's own noise, as the benches' trrandom sources) for the first 20 ns (kick20_*), or the first 60 ns
(kick60_*) for a start-up from rest, whose bias takes some 30 ns to come up. A trrandom
source sets a breakpoint every 10 ps for the whole run and holds the step near 1.3 ps under a
2 ps bound; this one stops, so the settled windows after it run at the full step and
hold no random phase walk. Each tank has its own seed.

    python3 benches/kicks.py OUT.inc
"""
import sys

import numpy as np

RMS = 2e-6
STEP = 10e-12
ENDS_NS = (20, 60)
SEEDS = {"detector": 20261223, "reference": 20261224}


def subcircuit(name, seed, end_ns):
    end = end_ns * 1e-9
    rng = np.random.default_rng(seed)
    times = np.arange(round(end / STEP)) * STEP
    values = rng.normal(0.0, RMS, times.size)
    lines = [f".subckt kick{end_ns}_{name} P N", "I1 P N PWL(0 0"]
    lines += [f"+ {t:.5g} {v:.4g}" for t, v in zip(times[1:], values[1:])]
    lines += [f"+ {end:.5g} 0)", f".ends kick{end_ns}_{name}"]
    return lines


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: kicks.py OUT.inc\n")
        return 2
    lines = [f"* Start-up kicks, {RMS * 1e6:g} uA rms in {STEP * 1e12:g} ps steps "
             f"(written by benches/kicks.py)"]
    for end_ns in ENDS_NS:
        for name, seed in SEEDS.items():
            lines += subcircuit(name, seed, end_ns)
    with open(argv[1], "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"kicks: {argv[1]}, {len(SEEDS)} tanks, {' and '.join(map(str, ENDS_NS))} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
