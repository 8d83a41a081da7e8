"""Residual over mismatch draws on the Adler pair model"""

import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import search_command  # noqa: E402
import search_model  # noqa: E402

DRAWS = 200
SEED = 20261223

# Sigmas of one draw
# Multiplier output offset: README's results table, "Multiplier offset, 3 sigma of 8 samples",
# -2.09 to +1.84 mV (schematic, tt), so sigma = 3.93 mV / 6; drawn about zero
MULTIPLIER_OFFSET_SIGMA = (1.84e-3 + 2.09e-3) / 6
# Comparator input offset: README's results table, "Comparator offset, 3 sigma of 8 samples", 2.36 mV
COMPARATOR_OFFSET_SIGMA = 2.36e-3 / 3
# Tanks' free-running offset from the devices: doc/mismatch_corners.md, offset_before_trim, 16 samples
# at slow and fast on the extracted core (sigma 495 and 497 ppm); drawn about zero, since the nominal
# offset is already in f0_ref
TANK_OFFSET_SIGMA_PPM = 500.0
# Inductors: the lumped models are identical; 1 % of L between the two tanks is taken as 3 sigma
# (an assumption), and f follows 1 / sqrt(L)
INDUCTOR_SIGMA = 0.01 / 3
# Bank: the plan's 0.09 LSB sigma of the worst step (31 to 32, 63 units) with units drawn one by one
# (an assumption: no bank run under mismatch), so each unit 0.09 / sqrt(63) LSB, and a cell of n
# units sqrt(n) times that; the half and quarter cells as half and a quarter of a unit
WORST_STEP_SIGMA_LSB = 0.09
UNIT_SIGMA_LSB = WORST_STEP_SIGMA_LSB / math.sqrt(63)
CELL_UNITS = dict(bit0=1, bit1=2, bit2=4, bit3=8, bit4=16, bit5=32, half=0.5, quarter=0.25)


class DrawError(Exception):
    """Draws that cannot be run or summed."""


def draw_mismatch(rng, f0_hz):
    """One die's offsets: reference tank (Hz), multiplier and comparator (V), each cell's step error (LSB)."""
    tank = rng.normal(0.0, TANK_OFFSET_SIGMA_PPM * 1e-6) * f0_hz
    inductor = -0.5 * rng.normal(0.0, INDUCTOR_SIGMA) * f0_hz
    multiplier = rng.normal(0.0, MULTIPLIER_OFFSET_SIGMA)
    comparator = rng.normal(0.0, COMPARATOR_OFFSET_SIGMA)
    errors = {cell: rng.normal(0.0, UNIT_SIGMA_LSB * math.sqrt(units)) for cell, units in CELL_UNITS.items()}
    return dict(reference_hz=tank + inductor, multiplier_v=multiplier, comparator_v=comparator, errors=errors)


def statistics(residuals):
    """Mean, sigma, the worst (largest magnitude, signed) and mean -+ 3 sigma of the residuals."""
    values = numpy.asarray(residuals, dtype=float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise DrawError(f"{values.size} residuals, or some not finite: no spread to give")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    worst = float(values[numpy.argmax(numpy.abs(values))])
    return dict(mean=mean, sigma=sigma, worst=worst, low=mean - 3 * sigma, high=mean + 3 * sigma)


def run_draws(search, data, count=DRAWS, seed=SEED, report=print):
    """Search once for each draw; search(data, cmp_offset, errors) returns a search_model.Result."""
    if count < 2:
        raise DrawError(f"{count} draws give no spread")
    rng = numpy.random.default_rng(seed)
    rows = []
    for index in range(count):
        die = draw_mismatch(rng, data["params"]["f0_ref"])
        drawn = dict(data, params=dict(data["params"]))
        drawn["params"]["f0_ref"] += die["reference_hz"]
        drawn["params"]["vph_off"] += die["multiplier_v"]
        result = search(drawn, die["comparator_v"], die["errors"])
        offset_ppm = (drawn["params"]["f0_ref"] - drawn["params"]["f0_det"]) / drawn["params"]["f0_det"] * 1e6
        report(f"draw {index + 1:3d}: offset {offset_ppm:8.1f} ppm, code {result.code:2d} half {result.half}, "
               f"residual {result.residual_deg:7.3f} deg{'' if result.locked else ', VPH beating'}")
        rows.append(dict(offset_ppm=offset_ppm, code=result.code, residual=result.residual_deg, locked=result.locked))
    return rows


def main(argv=None):
    parser = search_command.arguments("Residual after the search over mismatch draws, on the model", "residual_draws")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    folder, data, osdi = search_command.prepare(args, "residual_draws", search_model.corner_parameters)

    # Set the tone at the detector's free-running frequency, where the tone scan centres it
    dtone = (data["params"]["f0_det"] - data["params"]["f_tone"]) / 1e6

    def search(drawn, cmp_offset, errors):
        return search_model.search(osdi, drawn, os.path.join(folder, "run"), dtone=dtone, cmp_offset=cmp_offset,
                                   errors=errors)

    print(f"corner {data['corner']}: {args.draws} draws, seed {args.seed}", flush=True)
    rows = run_draws(search, data, args.draws, args.seed, report=lambda line: print(line, flush=True))
    locked = [row["residual"] for row in rows if row["locked"]]
    offsets = statistics([row["offset_ppm"] for row in rows])
    print(f"draws = {len(rows)}")
    print(f"draws_beating = {len(rows) - len(locked)}")
    print(f"offset_sigma_ppm = {offsets['sigma']:.1f}")
    print(f"code_min = {min(row['code'] for row in rows)}")
    print(f"code_max = {max(row['code'] for row in rows)}")
    spread = statistics(locked)
    print(f"residual_mean_deg = {spread['mean']:.3f}")
    print(f"residual_sigma_deg = {spread['sigma']:.3f}")
    print(f"residual_worst_deg = {spread['worst']:.3f}")
    print(f"residual_low_deg = {spread['low']:.3f}")
    print(f"residual_high_deg = {spread['high']:.3f}")
    return 0


if __name__ == "__main__":
    search_command.run(main, "residual_draws", (DrawError, search_model.SearchError))
