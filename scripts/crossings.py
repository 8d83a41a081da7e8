"""Corner crossings: each block's shortest bench at four crossed conditions, outside CI.

    python3 scripts/crossings.py [--judge-only] [-j 2]

The locked corners (signoff/captrim.limits.toml) pair slow passives with slow MOS and fast with
fast. This record crosses them: slow and fast MOS at the other ends of temperature and supply,
and each with the other end of the passives. It writes build/crossings/crossings.toml, which
includes signoff/captrim.toml (and through it the locked limits) and adds four [[corner]]
entries, checks it with `signoff validate`, runs

    signoff sim build/crossings/crossings.toml BENCH... --corner C1,C2,C3,C4 --samples 0 -j 2
        --out build/crossings/run

and judges every run folder build/crossings/run/spec/BENCH/CORNER/ against the rows of the
configuration that name the bench, then writes doc/crossings.md. --judge-only re-reads the runs
of the last record and rewrites the doc without simulating.

Judging, per run and row:
- a run fails if signoff voided it (its summary line names a fault), if its logs hold a fatal
  ngspice line, or if a figure that a row names (or that the record requires) is absent or not
  a number. A failed run is recorded as failed, never as met.
- a row with stretch = true is printed only; a row with samples is a mismatch row, not judged
  here (the crossings run without mismatch), but the run's nominal figure is recorded.
- a row whose corners name only tt is still evaluated; outside its limit it is marked
  'row names tt only', not miss.
- every other row binds: each value printed under its figure must lie within min and max. As
  signoff does, a value that meets a lone max only by being negative is a miss.
The script exits 1 after writing the doc if any run failed or any binding row missed, and 2 if
the configuration could not be written, validated or run at all.
"""
import argparse
import csv
import dataclasses
import datetime
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
BASE = 'signoff/captrim.toml'
OUTDIR = 'build/crossings'
CONFIG = f'{OUTDIR}/crossings.toml'
RUNS = f'{OUTDIR}/run'
SIM_LOG = f'{OUTDIR}/sim.log'
TIMES = f'{OUTDIR}/times.txt'
DOC = 'doc/crossings.md'


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str  # res, cap and hbt together: wcs or bcs
    words: str
    note: str = ''


CROSSINGS = [
    Crossing('ss_0c_108', 'ss', 1.08, 0, 'wcs', 'slow process, 0 C, 1.08 V',
             "the same conditions as the configuration's 'cold' corner; run again here so that the record "
             'stands on its own'),
    Crossing('ff_70c_108', 'ff', 1.08, 70, 'bcs', 'fast process, 70 C, 1.08 V'),
    Crossing('ss_bcs', 'ss', 1.08, 70, 'bcs', 'slow MOS with fast passives, 70 C, 1.08 V'),
    Crossing('ff_wcs', 'ff', 1.32, 0, 'wcs', 'fast MOS with slow passives, 0 C, 1.32 V'),
]

# Each block's shortest bench, in the order of the record
BENCHES = {
    'bank': 'cap_bank',
    'trim': 'osc_core, inj_net (trim range)',
    'swing': 'osc_core, inj_net (start-up from rest)',
    'vdev': 'osc_core, inj_net (device voltage)',
    'bias': 'beta_ref',
    'pd': 'gilbert_pd, sf_out',
    'comp': 'preamp, strongarm',
    'lock': 'the locked pair',
}

# No row names the lock bench; these are the figures its post script prints, so a run without
# any of them is a failed run, as it would be for a row's figure.
REQUIRED = {
    'lock': ['f_det_mhz', 'swing_mvpp', 'residual_zero_deg', 'residual_plus_deg', 'residual_minus_deg',
             'swing_locked_mvpp', 'sens_deg_per_af'],
}

NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'
# A figure is a whole line 'name = number', which ngspice's measure may follow with its window
# ('from= 1e-07 to= 2e-07', 'at= ...'). Anything else after the number (a message cut into the
# line, a second point) keeps the line from being read.
FIGURE = re.compile(rf'^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+(?:from|to|at)=\s*{NUMBER})*\s*$')
NOT_A_NUMBER = re.compile(r'^\s*([A-Za-z_]\w*)\s*=\s*(nan|-?inf|failed)\s*$', re.I)
# A failed measure is not fatal by itself: its figure is then absent, which a row catches.
FATAL = re.compile(r'^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)(?!:\s*measure)|error:(?!\s*measure))|'
                   r'simulation\(s\) aborted|interrupted due to error|[Tt]imestep too small|'
                   r'Traceback \(most recent call last\)')
SUMMARY = re.compile(r'^(\S+) (\S+): (.*)$')


class CrossingError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ''
    stretch: bool = False
    samples: int = 0
    corners: tuple = ()
    at: dict | None = None

    @property
    def kind(self):
        if self.stretch:
            return 'stretch'
        if self.samples:
            return 'mismatch'
        if self.corners and set(self.corners) == {'tt'}:
            return 'tt only'
        return 'binding'

    def limit(self):
        parts = []
        if self.min is not None:
            parts.append(f'>= {self.min:g}')
        if self.max is not None:
            parts.append(f'<= {self.max:g}')
        return ' and '.join(parts) + (f' {self.unit}' if self.unit else '')


@dataclasses.dataclass
class RowResult:
    row: Row
    values: list
    verdict: str  # met, miss, tt only, stretch, mismatch, no figure


@dataclasses.dataclass
class RunResult:
    bench: str
    corner: str
    folder: str
    rows: list
    figures: dict
    faults: list

    @property
    def failed(self):
        return bool(self.faults)

    @property
    def missed(self):
        return [r for r in self.rows if r.verdict == 'miss']

    @property
    def outside_tt_only(self):
        return [r for r in self.rows if r.verdict == 'tt only']

    def cell(self):
        """The run in one word for the summary table."""
        if self.failed:
            return 'FAILED'
        if self.missed:
            return 'miss'
        if any(r.row.kind == 'binding' for r in self.rows):
            return 'met' + ('; tt-only row outside' if self.outside_tt_only else '')
        if any(r.row.kind == 'tt only' for r in self.rows):
            return 'outside (row names tt only)' if self.outside_tt_only else 'met (row names tt only)'
        return 'recorded'


# Configuration -----------------------------------------------------------------------------------

def config_text(base=BASE, crossings=CROSSINGS):
    lines = ['# Corner crossings, outside CI: written by scripts/crossings.py (make crossings); do not edit.',
             '# It adds four crossed corners to the locked configuration, which it includes whole.',
             f'include = "{base}"', '']
    for c in crossings:
        lines += ['[[corner]]', f'name = "{c.name}"', f'process = "{c.process}"', f'vdd = {c.vdd}',
                  f'temp = {c.temp}', f'res = "{c.passives}"', f'cap = "{c.passives}"',
                  f'hbt = "{c.passives}"', '']
    return '\n'.join(lines)


def _includes(data):
    inc = data.get('include', [])
    return [inc] if isinstance(inc, str) else list(inc)


def load_rows(config, root=ROOT, seen=None):
    """Every [[spec]] row of a configuration and the files it includes (paths from the root)."""
    seen = set() if seen is None else seen
    path = os.path.normpath(os.path.join(root, config))
    if path in seen:
        raise CrossingError(f'{config} includes itself')
    seen.add(path)
    try:
        with open(path, 'rb') as fh:
            data = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CrossingError(f'cannot read {config}: {e}') from None
    rows = []
    for inc in _includes(data):
        rows += load_rows(inc, root, seen)
    for spec in data.get('spec', []):
        bench, _, figure = spec['figure'].partition('.')
        rows.append(Row(name=spec['name'], bench=bench, figure=figure, min=spec.get('min'),
                        max=spec.get('max'), unit=spec.get('unit', ''), stretch=bool(spec.get('stretch')),
                        samples=int(spec.get('samples', 0)), corners=tuple(spec.get('corners', ())),
                        at=spec.get('at')))
    return rows


# Reading a run -----------------------------------------------------------------------------------

def read_values(folder):
    """{name: [values]} of the 'name = number' lines of run.log, then post.log.

    Every value printed under a name is kept, as signoff judges each. A name that the post script
    prints replaces the deck's, as in signoff. 'name = nan' (or inf, failed) is kept as nan so
    that the figure counts as not a number; a garbled line is not read at all.
    """
    found = {}
    for log in ('run.log', 'post.log'):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        here = {}
        with open(path, errors='replace') as fh:
            for line in fh:
                m = FIGURE.match(line)
                if m:
                    here.setdefault(m.group(1).lower(), []).append(float(m.group(2)))
                    continue
                m = NOT_A_NUMBER.match(line)
                if m:
                    here.setdefault(m.group(1).lower(), []).append(math.nan)
        found.update(here)
    return found


def fatal_lines(folder):
    """Lines of a run's logs that void it: ngspice errors (not failed measures), aborts, tracebacks."""
    lines = []
    for log in ('run.log', 'post.log'):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path, errors='replace') as fh:
            lines += [f'{log}: {ln.strip()[:160]}' for ln in fh if FATAL.search(ln)]
    return lines


def parse_sim_log(text):
    """{(bench, corner): signoff's summary} from the output of signoff sim."""
    found = {}
    for line in text.splitlines():
        m = SUMMARY.match(line.strip())
        if m and m.group(1) != 'row':
            found[(m.group(1), m.group(2))] = m.group(3)
    return found


def summary_fault(summary):
    """signoff's fault for a run, or None when its summary is a list of figures."""
    if summary is None:
        return None
    return None if re.match(r'[A-Za-z_]\w*=', summary) else summary


def judge_row(row, values):
    """A row's verdict on the values printed under its figure at one run."""
    if not values or any(math.isnan(v) for v in values):
        return 'no figure'
    if row.kind in ('stretch', 'mismatch'):
        return row.kind
    ok = True
    for v in values:
        if row.min is not None and v < row.min:
            ok = False
        if row.max is not None and v > row.max:
            ok = False
        if row.max is not None and row.min is None and v < 0:
            ok = False  # meets a lone max only by being negative
    if ok:
        return 'met'
    return 'tt only' if row.kind == 'tt only' else 'miss'


def judge_run(bench, corner, folder, rows, summary=None):
    """Judge one run folder against the rows that name its bench."""
    faults = []
    if not os.path.isdir(folder):
        faults.append('no run folder: signoff did not run it')
        figures = {}
    else:
        figures = read_values(folder)
        if not os.path.exists(os.path.join(folder, 'run.log')):
            faults.append('no run.log')
    fault = summary_fault(summary)
    if fault:
        faults.append(f'signoff: {fault}')
    faults += fatal_lines(folder) if os.path.isdir(folder) else []
    results = []
    for row in rows:
        if row.bench != bench:
            continue
        values = figures.get(row.figure.lower(), [])
        verdict = judge_row(row, values)
        if verdict == 'no figure':
            faults.append(f'figure {row.figure} (row {row.name}) ' + ('is not a number' if values else 'was not printed'))
        results.append(RowResult(row, values, verdict))
    for name in REQUIRED.get(bench, []):
        values = figures.get(name.lower(), [])
        if not values or any(math.isnan(v) for v in values):
            faults.append(f'figure {name} ' + ('is not a number' if values else 'was not printed'))
    return RunResult(bench, corner, folder, results, figures, list(dict.fromkeys(faults)))


def compare_signoff(results, values_csv):
    """Where signoff's own values.csv differs from the values read here, row by row and run by run.

    signoff writes a row's values only for the rows it ran (not the mismatch rows under --samples 0),
    and none for a voided run."""
    if not os.path.exists(values_csv):
        return [f'{values_csv} is missing']
    theirs = {}
    with open(values_csv, newline='') as fh:
        for line in csv.DictReader(fh):
            theirs.setdefault((line['row'], line['where']), []).append(float(line['value']))
    differ = []
    for r in results:
        for x in r.rows:
            if x.row.kind == 'mismatch':
                continue
            got = theirs.get((x.row.name, r.corner), [])
            ours = [] if r.failed else x.values
            if sorted(got) != sorted(ours) and not (
                    len(got) == len(ours) and all(math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-12)
                                                  for a, b in zip(sorted(got), sorted(ours)))):
                differ.append(f'{x.row.name} at {r.corner}: signoff {got or "none"}, here {ours or "none"}')
    return differ


def judge_all(runs_dir, rows, benches, corners, summaries):
    return [judge_run(b, c, os.path.join(runs_dir, 'spec', b, c), rows, summaries.get((b, c)))
            for c in corners for b in benches]


# The record --------------------------------------------------------------------------------------

def fmt(values):
    if not values:
        return '-'
    if any(math.isnan(v) for v in values):
        return 'nan'
    if len(values) == 1:
        return f'{values[0]:.4g}'
    return f'{min(values):.4g} .. {max(values):.4g} ({len(values)} values)'


# Facts about a bench that a reader of its margin needs
ROW_NOTES = {
    'comp_resolve': 'the bench tries +-1000, 500, 200 and 100 uV after its offset search, so the figure takes only '
                    'those values: 500 means a +-200 uV trial was not resolved within its cycle',
}


def margin(row, values):
    """The smallest distance of the values inside the row's limits, as a share of the limit (negative
    outside), and the value that sets it."""
    worst = None
    for v in values:
        for bound, sign in ((row.min, 1), (row.max, -1)):
            if bound is None:
                continue
            m = sign * (v - bound) / (abs(bound) or 1.0) + 0.0  # no -0.0 on the limit
            if worst is None or m < worst[0]:
                worst = (m, v)
    return worst


def margins(results):
    """{row name: (margin, value, corner, row)} over every run that read the row's figure."""
    found = {}
    for r in results:
        for x in r.rows:
            if x.row.kind not in ('binding', 'tt only') or x.verdict == 'no figure':
                continue
            m = margin(x.row, x.values)
            if m and (x.row.name not in found or m[0] < found[x.row.name][0]):
                found[x.row.name] = (m[0], m[1], r.corner, x.row)
    return found


VERDICT_WORDS = {
    'met': 'met',
    'miss': '**miss**',
    'tt only': 'outside; row names tt only',
    'stretch': 'stretch, printed only',
    'mismatch': 'mismatch row, not judged here (nominal)',
    'no figure': '**no figure: run failed**',
}


def commit(root=ROOT):
    try:
        out = subprocess.run(['git', 'describe', '--always', '--dirty'], capture_output=True, text=True,
                             check=True, cwd=root)
        return out.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return 'unknown (not a git checkout)'


def counts(results):
    failed = [r for r in results if r.failed]
    missed = [r for r in results if r.missed and not r.failed]
    return failed, missed


def write_doc(path, results, rows, command, commit_id, date, times, crossings=CROSSINGS, benches=BENCHES,
              signoff_exit=None, differ=None):
    corners = [c.name for c in crossings]
    by = {(r.bench, r.corner): r for r in results}
    failed, missed = counts(results)
    t = ['# Corner crossings', '',
         f'Written by `make crossings` (scripts/crossings.py), which ran `{command}`, at commit {commit_id}, '
         f'on {date}. {times}', '',
         'A record made outside CI. The locked corners (signoff/captrim.limits.toml) pair slow passives with '
         'slow MOS and fast passives with fast MOS; here each block\'s shortest bench runs once at four crossed '
         'conditions, without mismatch, on the schematics netlisted by `make all`.', '',
         '## Conditions', '',
         '| Crossing | MOS | res, cap, hbt | VDD (V) | Temperature (C) | Note |', '|---|---|---|---|---|---|']
    for i, c in enumerate(crossings, 1):
        t.append(f'| {i}. {c.name} | {c.process} | {c.passives} | {c.vdd:g} | {c.temp:g} | {c.words}'
                 + (f'; {c.note}' if c.note else '') + ' |')
    t += ['',
          f'The corners are not in the locked configuration. The script writes {CONFIG}, which includes '
          f'{BASE} (which itself includes signoff/captrim.limits.toml; the include paths resolve from the '
          'project\'s root and the nested include adds up) and adds the four [[corner]] entries; '
          '`signoff validate` reads it before the run. `--corner` puts the four in place of each row\'s '
          'corners, and `--samples 0` leaves the mismatch rows out of signoff\'s own table.', '',
          '## Benches', '',
          '| Bench | Block | Rows judged |', '|---|---|---|']
    for b, block in benches.items():
        names = [f'{r.name} ({r.bench}.{r.figure}, {r.kind})' for r in rows if r.bench == b]
        if not names and b in REQUIRED:
            names = ['none; its figures ' + ', '.join(REQUIRED[b]) + ' are recorded and must be printed']
        t.append(f'| {b} | {block} | {"; ".join(names) or "none"} |')
    t += ['',
          'Judging: a run fails if signoff voided it, if its logs hold a fatal ngspice line, or if a figure that '
          'a row names (for lock, its post script\'s figures) is absent or not a number. A binding row is met '
          'when every value printed under its figure lies within its limits (a value that meets a lone max only '
          'by being negative is a miss, as in signoff). A row whose corners name only tt is evaluated for the '
          'record and marked "row names tt only" when outside, not miss. Stretch rows are printed only; rows '
          'with samples are mismatch rows and are not judged here, but the nominal figure is recorded. The '
          'swing row names the slow corner and the device-voltage row the fast corner; both bind here.', '',
          '## Summary', '',
          '| Bench | ' + ' | '.join(corners) + ' |', '|---' * (len(corners) + 1) + '|']
    for b in benches:
        t.append(f'| {b} | ' + ' | '.join(by[(b, c)].cell() if (b, c) in by else 'not run' for c in corners) + ' |')
    n = len(results)
    tt_only = [r for r in results if r.outside_tt_only and not r.failed]
    t += ['', f'{n} runs: {len(failed)} failed, {len(missed)} with a binding row missed, '
              f'{len(tt_only)} with a tt-only row outside its limit.', '',
          '## Failures and misses', '']
    if not failed and not missed and not tt_only:
        t.append('None.')
    for r in failed:
        t.append(f'- FAILED RUN: {r.bench} at {r.corner}: ' + '; '.join(r.faults))
    for r in missed:
        t.append(f'- MISS: {r.bench} at {r.corner}: ' + '; '.join(
            f'{x.row.name} {x.row.bench}.{x.row.figure} = {fmt(x.values)} against {x.row.limit()}' for x in r.missed))
    for r in tt_only:
        t.append(f'- Outside, row names tt only: {r.bench} at {r.corner}: ' + '; '.join(
            f'{x.row.name} {x.row.bench}.{x.row.figure} = {fmt(x.values)} against {x.row.limit()}'
            for x in r.outside_tt_only))
    if signoff_exit is not None:
        t += ['', f'`signoff sim` exited {signoff_exit}; it exits 1 whenever a row, tt-only ones included, is '
                  'outside at a given corner. The verdicts above are this record\'s.']
    if differ is not None:
        t += ['', 'signoff\'s own table of the runs (spec/values.csv) holds the same values for every row judged '
                  'here.' if not differ else 'signoff\'s own table of the runs (spec/values.csv) differs from the '
                  'values read here: ' + '; '.join(differ) + '.']
    t += ['', '## Margins', '',
          'The least margin of each row over the four crossings, as a share of its limit.', '',
          '| Row | Figure | Limit | Worst value | At | Margin | Note |', '|---|---|---|---|---|---|---|']
    for name, (m, v, corner, row) in margins(results).items():
        note = ROW_NOTES.get(name, '') + ('; ' if name in ROW_NOTES and row.kind == 'tt only' else '') + \
            ('row names tt only' if row.kind == 'tt only' else '')
        t.append(f'| {name} | {row.bench}.{row.figure} | {row.limit()} | {v:.4g} | {corner} | {100 * m:+.1f} % | '
                 f'{note} |')
    for c in crossings:
        t += ['', f'## {c.name}: {c.words}', '', '| Bench | Figure | Value | Limit | Row | Verdict |',
              '|---|---|---|---|---|---|']
        for b in benches:
            r = by.get((b, c.name))
            if r is None:
                continue
            for x in r.rows:
                t.append(f'| {b} | {x.row.figure} | {fmt(x.values)} | {x.row.limit() or "-"} | {x.row.name} | '
                         f'{VERDICT_WORDS[x.verdict]} |')
            for name in REQUIRED.get(b, []):
                t.append(f'| {b} | {name} | {fmt(r.figures.get(name.lower(), []))} | - | - | recorded |')
            if r.failed:
                t.append(f'| {b} | - | - | - | - | **run failed**: {"; ".join(r.faults)} |')
    t += ['', '## Everything each run printed', '',
          'Each run\'s "name = number" lines (a measure\'s window dropped; the post script\'s names over '
          'the deck\'s), for the record. '
          f'Runs are in {RUNS}/spec/BENCH/CORNER/.', '']
    for c in corners:
        for b in benches:
            r = by.get((b, c))
            if r is None:
                continue
            words = ', '.join(f'{k} = {fmt(v)}' for k, v in r.figures.items()) or 'nothing'
            t.append(f'- {b} at {c}: {words}')
    with open(path, 'w') as fh:
        fh.write('\n'.join(t) + '\n')


# Running -----------------------------------------------------------------------------------------

def sim_command(benches, corners, jobs):
    return ['signoff', 'sim', CONFIG, *benches, '--corner', ','.join(corners), '--samples', '0', '-j', str(jobs),
            '--out', RUNS]


def run(cmd, log):
    """Run signoff sim, its output to the log. Returns (exit code, wall s, CPU s of children)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, 'w') as fh:
        code = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return code, wall, cpu


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--judge-only', action='store_true', help='rewrite the doc from the last runs')
    ap.add_argument('-j', type=int, default=2, help='cores for signoff sim (at most 2 on a shared machine)')
    a = ap.parse_args(argv)
    os.chdir(ROOT)
    os.makedirs(OUTDIR, exist_ok=True)
    corners = [c.name for c in CROSSINGS]
    benches = list(BENCHES)
    cmd = sim_command(benches, corners, a.j)
    command = ' '.join(cmd)
    if not a.judge_only:
        with open(CONFIG, 'w') as fh:
            fh.write(config_text())
        v = subprocess.run(['signoff', 'validate', CONFIG], capture_output=True, text=True)
        print(v.stdout.strip(), v.stderr.strip())
        if v.returncode != 0:
            raise CrossingError(f'signoff validate {CONFIG} exited {v.returncode}')
        print(f'crossings: {command} (log in {SIM_LOG})', flush=True)
        at_start = commit()
        code, wall, cpu = run(cmd, SIM_LOG)
        with open(TIMES, 'w') as fh:
            fh.write(f'exit {code}\nwall {wall:.0f}\ncpu {cpu:.0f}\ncommit {at_start}\n')
    if not os.path.exists(TIMES) or not os.path.exists(SIM_LOG):
        raise CrossingError(f'no record of a run in {OUTDIR}: run without --judge-only first')
    with open(TIMES) as fh:
        got = dict(line.split() for line in fh if line.strip())
    code, wall, cpu = int(got['exit']), float(got['wall']), float(got['cpu'])
    simulated, now = got.get('commit', 'unknown'), commit()
    commit_id = simulated if simulated == now else \
        f'{simulated} (when the runs started; the doc was rewritten by --judge-only at {now})'
    times = (f'The runs took {wall / 60:.1f} minutes of wall time and {cpu:.0f} CPU seconds (user and system '
             f'time of signoff and its ngspice runs) on {a.j} cores.')
    rows = load_rows(CONFIG)
    for r in rows:
        if r.bench in BENCHES and r.at:
            raise CrossingError(f'row {r.name} sweeps {r.at}; this record reads one run a corner')
    with open(SIM_LOG, errors='replace') as fh:
        summaries = parse_sim_log(fh.read())
    results = judge_all(RUNS, rows, benches, corners, summaries)
    differ = compare_signoff(results, os.path.join(RUNS, 'spec', 'values.csv'))
    write_doc(DOC, results, rows, command, commit_id, datetime.date.today().isoformat(), times,
              signoff_exit=code, differ=differ)
    failed, missed = counts(results)
    print(f'{DOC}: {len(results)} runs, {len(failed)} failed, {len(missed)} with a binding row missed')
    return 1 if failed or missed else 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except CrossingError as e:
        print(f'crossings: {e}', file=sys.stderr)
        sys.exit(2)
