"""Trim search on the Adler pair model"""

import json
import math
import numbers
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adler  # noqa: E402
import search_command  # noqa: E402

# Search clock and the RTL's wait counts (rtl/sar_trim.sv parameters)
PERIOD = 5e-9
LOCK_CYCLES = 2
COARSE_SETTLE = 4
RELOCK_CYCLES = 2
FINE_SETTLE = 5
HALF_SETTLE = 2

# Reset setting, in LSB: code 32 with the half and quarter cells on
RESET_CODE = 32
RESET_TRIM = 32.75

# Bank cells whose step errors a draw may give: bits 0..5, then the half and quarter cells
CELLS = ("bit0", "bit1", "bit2", "bit3", "bit4", "bit5", "half", "quarter")

# Run lengths: reset before the release, and the hold after DONE with the window VPH is read over
PREFIX = 100e-9
AFTER = 500e-9
WINDOW = (100e-9, 500e-9)

# VPH is DC when its swing over the window stays below kpd times this angle (rad, 12.5 mV at 0.25 V/rad)
SWING_SHARE = 0.05

IDLE, LOCK, SETTLE, STROBE, RELOCK, FINISH, HOLD = range(7)


class SearchError(Exception):
    """A search that cannot run, or parameters it cannot use."""


class SarTrim:
    """rtl/sar_trim.sv clocked edge by edge; every register takes its next value at once."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = IDLE
        self.wait = 0
        self.bit_index = 5
        self.fine = False
        self.half_trial = False
        self.release_sync = [0, 0]
        self.code = RESET_CODE
        self.half = 1
        self.quarter = 1
        self.acq = 0
        self.strobe = 0
        self.done = 0

    @staticmethod
    def after_trial(kept, fine, index, step):
        """Code after a trial that keeps `kept`: the next trial bit, the first fine trial, or the last code."""
        if kept < 2:
            window_start = 0
        elif kept > 58:
            window_start = 56
        else:
            window_start = kept - 2
        if not fine and index == 2:
            return (window_start + 4) % 64
        if fine and index == 0:
            return kept
        return (kept + (step >> 1)) % 64

    def edge(self, cmp):
        """One rising clock edge with RST_N high; cmp is the comparator latch's output."""
        step = 1 << self.bit_index
        if_set = self.after_trial(self.code, self.fine, self.bit_index, step)
        if_clear = self.after_trial((self.code - step) % 64, self.fine, self.bit_index, step)
        synced = self.release_sync[1]
        self.release_sync = [1, self.release_sync[0]]

        if self.state == IDLE:
            if synced:
                self.state, self.wait = LOCK, LOCK_CYCLES - 1
                self.acq, self.half, self.quarter = 1, 0, 0
        elif self.state in (LOCK, RELOCK):
            if self.wait == 0:
                self.state, self.wait = SETTLE, (COARSE_SETTLE if self.state == LOCK else FINE_SETTLE) - 1
            else:
                self.wait -= 1
        elif self.state == SETTLE:
            if self.wait == 0:
                self.state, self.strobe = STROBE, 1
            else:
                self.wait -= 1
        elif self.state == STROBE:
            self.strobe = 0
            if self.half_trial:
                self.half, self.quarter = int(cmp), 1
                self.state, self.wait = FINISH, HALF_SETTLE - 1
            else:
                self.code = if_set if cmp else if_clear
                if not self.fine and self.bit_index == 2:
                    self.state, self.wait = RELOCK, RELOCK_CYCLES - 1
                    self.acq, self.fine = 0, True
                elif self.fine and self.bit_index == 0:
                    self.state, self.wait = SETTLE, FINE_SETTLE - 1
                    self.half, self.half_trial = 1, True
                else:
                    self.state = SETTLE
                    self.wait = (FINE_SETTLE if self.fine else COARSE_SETTLE) - 1
                    self.bit_index -= 1
        elif self.state == FINISH:
            if self.wait == 0:
                self.state, self.done = HOLD, 1
            else:
                self.wait -= 1


def reference_offset_mhz(code, half, quarter, f_lsb_hz, errors=None):
    """Reference free-running offset from f0_ref, MHz, for a trim setting.

    Each cell's capacitance in LSB is its nominal weight plus its error from `errors` (dict over
    CELLS, LSB). f0_ref is the reference at the reset setting, so the offset is zero there, and a
    higher setting lowers the frequency.
    """
    errors = dict(errors or {})
    unknown = [name for name in errors if name not in CELLS]
    if unknown:
        raise SearchError(f"unknown bank cells {unknown}")
    if not (isinstance(code, int) and 0 <= code <= 63) or half not in (0, 1) or quarter not in (0, 1):
        raise SearchError(f"trim setting {code}, {half}, {quarter} is not a 6-bit code and two cell states")
    weights = [2 ** bit + errors.get(f"bit{bit}", 0.0) for bit in range(6)]
    weight_half = 0.5 + errors.get("half", 0.0)
    weight_quarter = 0.25 + errors.get("quarter", 0.0)
    trim = sum(weights[bit] for bit in range(6) if code >> bit & 1) + half * weight_half + quarter * weight_quarter
    reset = weights[5] + weight_half + weight_quarter
    return -f_lsb_hz / 1e6 * (trim - reset)


def check_parameters(data):
    """The model bench's figures at one corner, checked; returns them with floats."""
    if not isinstance(data, dict):
        raise SearchError("model parameters are not a JSON object")
    expected = {"corner", "params", "f_lsb_hz", "code"}
    if set(data) != expected:
        raise SearchError(f"model parameters need exactly {sorted(expected)}, got {sorted(data)}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise SearchError(f"corner {data['corner']!r} is not a name")
    if data["code"] != RESET_CODE or isinstance(data["code"], bool):
        raise SearchError(f"f0_ref must be given at code {RESET_CODE}, not {data['code']!r}")
    params = data["params"]
    if not isinstance(params, dict) or set(params) != set(adler.PARAMETERS):
        names = sorted(params) if isinstance(params, dict) else params
        raise SearchError(f"params need exactly {list(adler.PARAMETERS)}, got {names}")

    def number(name, value):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise SearchError(f"{name} = {value!r} is not a finite number")
        return float(value)

    params = {name: number(name, params[name]) for name in adler.PARAMETERS}
    f_lsb = number("f_lsb_hz", data["f_lsb_hz"])

    # Check frequencies near each other, ranges and gain positive
    for name in ("f_tone", "f0_det", "f0_ref"):
        if not 1e9 <= params[name] <= 100e9:
            raise SearchError(f"{name} = {params[name]:.6g} Hz is not an oscillator frequency")
    if abs(params["f0_ref"] / params["f0_det"] - 1) > 0.05 or abs(params["f_tone"] / params["f0_det"] - 1) > 0.05:
        raise SearchError("f_tone, f0_det and f0_ref are more than 5 % apart")
    for name in ("k_hz_per_af", "fl_det", "fl_ref", "fl_det_acq", "fl_ref_acq", "kpd", "tau"):
        if not params[name] > 0:
            raise SearchError(f"{name} = {params[name]:.6g} is not positive")
    if not 0 < f_lsb < 0.01 * params["f0_ref"]:
        raise SearchError(f"f_lsb_hz = {f_lsb:.6g} is not a positive step below 1 % of f0_ref")
    if abs(params["phi_port"]) >= 90:
        raise SearchError(f"phi_port = {params['phi_port']} deg is not a port asymmetry")
    return {"corner": data["corner"], "params": params, "f_lsb_hz": f_lsb, "code": RESET_CODE}


def load_parameters(path):
    """Model parameters from a JSON file written by the model bench (or a test case)."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise SearchError(f"can't read model parameters from {path}: {error}")
    if isinstance(data, dict):
        data = {key: value for key, value in data.items() if not key.startswith("_")}
    return check_parameters(data)


def corner_parameters(path=None):
    """Parameters from --params, or from the model bench's block runs in the signoff run's folder."""
    if path:
        data = load_parameters(path)
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SearchError("no --params and no SIGNOFF_DIR: nothing to take the model's parameters from")
        try:
            import model_bench
        except ImportError as error:
            raise SearchError(f"the model bench (model/model_bench.py) can't be imported: {error}")
        print(f"block runs for the model's parameters in {folder}", flush=True)
        data = check_parameters(model_bench.fit_parameters(folder))
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner and corner != data["corner"]:
        raise SearchError(f"the parameters are for corner {data['corner']}, the run is at {corner}")
    return data


class Result:
    """What a search ends with: its setting, the residual after DONE and whether VPH is DC."""

    def __init__(self, code, half, quarter, residual_deg, vph_swing, locked, done_s, trials):
        self.code, self.half, self.quarter = code, half, quarter
        self.trim_lsb = code + 0.5 * half + 0.25 * quarter
        self.residual_deg = residual_deg
        self.vph_swing = vph_swing
        self.locked = locked
        self.done_s = done_s
        self.trials = trials


def search(osdi, data, folder, dtone=0.0, dcs=0.0, cmp_offset=0.0, errors=None, tstep=0.05e-9):
    """A whole search from reset on the model: the RTL's sequence, a comparator at each strobe.

    dtone is the tone's offset from f_tone (MHz), dcs the sensing change (aF), cmp_offset the
    comparator's input offset (V, added to VPH), errors each bank cell's step error (LSB).
    The comparator decides on the sign of VPH plus its offset when the strobe rises; the logic
    reads the decision at the edge that ends the strobe cycle.
    """
    params, f_lsb = data["params"], data["f_lsb_hz"]
    logic = SarTrim()

    def inputs():
        dref = reference_offset_mhz(logic.code, logic.half, logic.quarter, f_lsb, errors)
        return dict(dcs=dcs, dtone=dtone, dref=dref, acq=float(logic.acq))

    # Hold reset, released half a clock period before the first edge
    steps, holds = [inputs()], [PREFIX + PERIOD / 2]
    state = (0.0, 0.0, 0.0)
    elapsed = 0.0
    cmp = 0
    trials = []
    edges = 0
    while not logic.done:
        logic.edge(cmp)
        edges += 1
        if edges > 200:
            raise SearchError("the search logic did not reach DONE in 200 cycles")
        if logic.strobe:
            # Run up to this edge; the comparator reads VPH as the strobe rises
            run = adler.run_timed(osdi, params, steps, holds, folder, tstep=tstep, initial=state)
            elapsed += sum(holds)
            end = run["end"]
            state = (end["phd"], end["phr"], end["vph"])
            cmp = 1 if end["vph"] + cmp_offset > 0 else 0
            trials.append(dict(time=elapsed, code=logic.code, half=logic.half, acq=logic.acq, vph=end["vph"],
                               res=adler.wrap_deg(end["res"]), cmp=cmp))
            steps, holds = [], []
        steps.append(inputs())
        holds.append(PERIOD)

    # Hold the setting after DONE and read VPH over the window
    holds[-1] = AFTER
    run = adler.run_timed(osdi, params, steps, holds, folder, tstep=tstep, initial=state,
                          windows=[(sum(holds[:-1]) + WINDOW[0], sum(holds[:-1]) + WINDOW[1])])
    done_s = elapsed + sum(holds[:-1]) - PREFIX
    extremes = run["windows"][0]
    swing = extremes["vph_max"] - extremes["vph_min"]
    locked = swing < SWING_SHARE * params["kpd"]
    residual = adler.wrap_deg(run["end"]["res"])
    return Result(logic.code, logic.half, logic.quarter, residual, swing, locked, done_s, trials)


def print_result(result, prefix=""):
    print(f"{prefix}code = {result.code}")
    print(f"{prefix}half = {result.half}")
    print(f"{prefix}quarter = {result.quarter}")
    print(f"{prefix}trim_lsb = {result.trim_lsb:.2f}")
    print(f"{prefix}residual_deg = {result.residual_deg:.3f}")
    print(f"{prefix}vph_swing_mv = {result.vph_swing * 1e3:.3f}")
    print(f"{prefix}locked = {int(result.locked)}")
    print(f"{prefix}done_ns = {result.done_s * 1e9:.1f}")


def main(argv=None):
    parser = search_command.arguments("One trim search on the Adler pair model", "search_model")
    parser.add_argument("--dtone", type=float, default=0.0, help="tone offset from the fitted tone, MHz")
    parser.add_argument("--dcs", type=float, default=0.0, help="sensing capacitance change, aF")
    parser.add_argument("--offset-mv", type=float, default=0.0, help="comparator input offset, mV")
    args = parser.parse_args(argv)
    folder, data, osdi = search_command.prepare(args, "search_model", corner_parameters)
    result = search(osdi, data, os.path.join(folder, "run"), dtone=args.dtone, dcs=args.dcs,
                    cmp_offset=args.offset_mv * 1e-3)
    for trial in result.trials:
        print(f"strobe at {trial['time'] * 1e9:7.1f} ns: code {trial['code']:2d} half {trial['half']} "
              f"acq {trial['acq']} vph {trial['vph'] * 1e3:8.3f} mV -> {trial['cmp']}")
    print_result(result)
    return 0


if __name__ == "__main__":
    search_command.run(main, "search_model", (SearchError,))
