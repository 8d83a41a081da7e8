"""Tone scan on the Adler pair model"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import search_command  # noqa: E402
import search_model  # noqa: E402

# Tone against the detector's free-running frequency, MHz: start, step, last tone tried, edge resolution
START = -300.0
STEP = 10.0
LAST = 300.0
RESOLUTION = 0.25
# Sensing baselines of the specification, aF
BASELINES_AF = (0.0, 5000.0)


class ScanError(Exception):
    """A scan that finds no span, or one it cannot close."""


def halve_edge(dc, beating, locked, resolution):
    """The span's edge between a tone with VPH DC and a beating one, halved down to resolution MHz."""
    while abs(dc - beating) > resolution:
        middle = (dc + beating) / 2
        if locked(middle):
            dc = middle
        else:
            beating = middle
    return dc


def scan(run, start=START, step=STEP, last=LAST, resolution=RESOLUTION, report=print):
    """The user's scan: a fresh search at each tone from start upwards until a locked span ends.

    run(tone) searches with the tone `tone` MHz from the detector's free-running frequency and
    returns a search_model.Result. The span's edges are then halved down to `resolution`.
    Returns (low, high, results): the lowest and highest locked tones and every search by tone.
    """
    if not 0 < step <= 30:
        raise ScanError(f"tone step {step} MHz is not above 0 and at most 30")
    if not 0 < resolution < step or not start < last:
        raise ScanError(f"resolution {resolution} MHz, start {start} and last tone {last} do not make a scan")
    results = {}

    def locked(tone):
        if tone not in results:
            results[tone] = run(tone)
            result = results[tone]
            report(f"tone {tone:+8.3f} MHz: code {result.code:2d} half {result.half} quarter {result.quarter}, "
                   f"VPH swing {result.vph_swing * 1e3:7.2f} mV, "
                   + (f"DC, residual {result.residual_deg:.2f} deg" if result.locked else "beating"))
        return results[tone].locked

    # Check the far tone: neither oscillator may lock there
    if locked(start):
        raise ScanError(f"VPH is DC at the first tone ({start:+.1f} MHz): the scan does not start outside the range")

    # Step up to the span, then through it
    tone, below = start, start
    while not locked(tone):
        below = tone
        tone += step
        if tone > last:
            raise ScanError(f"VPH beats at every tone up to {last:+.1f} MHz")
    top = tone
    while locked(tone):
        top = tone
        tone += step
        if tone > last:
            raise ScanError(f"VPH is still DC at {last:+.1f} MHz: the span does not close")
    above = tone
    bottom = below + step

    # Halve each edge between the last beating and the first DC tone
    low = halve_edge(bottom, below, locked, resolution)
    high = halve_edge(top, above, locked, resolution)
    return low, high, results


def scan_baseline(data, osdi, folder, baseline, tag=""):
    """The scan at one sensing baseline, aF; each figure's name carries tag."""
    params = data["params"]
    # Count tones from the detector's free-running frequency with its baseline; the model's from f_tone
    detector_mhz = (params["f0_det"] - params["k_hz_per_af"] * baseline) / 1e6
    base = detector_mhz - params["f_tone"] / 1e6

    def run(tone):
        return search_model.search(osdi, data, os.path.join(folder, "run"), dtone=base + tone, dcs=baseline)

    print(f"corner {data['corner']}, baseline {baseline:.0f} aF (detector at {detector_mhz:.2f} MHz): scan from "
          f"{START:+.0f} MHz in {STEP:.0f} MHz steps, edges to {RESOLUTION} MHz, VPH DC below "
          f"{search_model.SWING_SHARE * params['kpd'] * 1e3:.1f} mV peak to peak", flush=True)
    low, high, results = scan(run, report=lambda line: print(line, flush=True))
    centre = (low + high) / 2

    # Set the tone at the span's centre and search again
    final = run(centre)
    if not final.locked:
        raise ScanError(f"VPH beats after the search with the tone at the span's centre ({centre:+.2f} MHz)")
    print(f"searches{tag} = {len(results) + 1}")
    print(f"span_low{tag}_mhz = {low:.2f}")
    print(f"span_high{tag}_mhz = {high:.2f}")
    print(f"span_centre{tag}_mhz = {centre:.2f}")
    print(f"span{tag}_mhz = {high - low:.2f}")
    print(f"residual{tag}_deg = {final.residual_deg:.3f}")
    print(f"code{tag} = {final.code}")
    print(f"trim{tag}_lsb = {final.trim_lsb:.2f}")
    print(f"vph_swing{tag}_mv = {final.vph_swing * 1e3:.3f}")


def main(argv=None):
    parser = search_command.arguments("Tone scan from a far tone on the Adler pair model", "tone_scan")
    parser.add_argument("--baseline-af", type=float, default=None,
                        help="one sensing baseline, aF (default: 0 and 5 fF, each figure named _0ff or _5ff)")
    args = parser.parse_args(argv)
    if args.baseline_af is None:
        # Both baselines of the specification from one fit: the block runs are the costly part
        baselines = [(value, f"_{value / 1000:.0f}ff") for value in BASELINES_AF]
    else:
        baselines = [(args.baseline_af, "")]
    for baseline, _ in baselines:
        if not 0 <= baseline <= 10000:
            raise ScanError(f"baseline {baseline} aF is not between 0 and 10 fF")
    folder, data, osdi = search_command.prepare(args, "tone_scan", search_model.corner_parameters)
    for baseline, tag in baselines:
        scan_baseline(data, osdi, folder, baseline, tag)
    return 0


if __name__ == "__main__":
    search_command.run(main, "tone_scan", (ScanError, search_model.SearchError))
