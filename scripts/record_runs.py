"""Record the figures of a set of bench runs, made by `signoff sim --out DIR`, as a markdown table.

    python3 scripts/record_runs.py --runs DIR/spec/BENCH --out doc/X.md --title T --target T
        --command C --figures a,b,c [--limit name=lo:hi ...] [--note TEXT ...]

Each run folder under --runs is one corner or sample. Figures are read from its
post.log and run.log as 'name = number' lines. A run whose figures are missing is
recorded as failed, with the last error line of its logs, and the script exits 1
after writing the table; a figure outside its --limit is marked 'miss' and the
script exits 1 too. The table is the record, failures included.
"""
import argparse
import datetime
import os
import re
import subprocess
import sys

LINE = re.compile(r'^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$')


class RecordError(Exception):
    pass


def log_lines(folder, names):
    """Lines of the named logs of a run folder, in that order; a log not written is skipped."""
    for name in names:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            with open(path, errors='replace') as fh:
                yield from fh


def read_figures(folder):
    """Figures printed in a run folder's logs; the post script's win over the deck's."""
    figures = {}
    for line in log_lines(folder, ('run.log', 'post.log')):
        m = LINE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


def last_error(folder):
    """The line that tells why a run stopped: a simulator abort before a later error it caused."""
    found = {}
    for line in log_lines(folder, ('post.log', 'run.log')):
        for rank, pattern in enumerate((r'too small|aborted|singular', r'error|fail')):
            if re.search(pattern, line, re.I):
                found.setdefault(rank, line.strip()[:120])
    if not found:
        return 'no error line in the logs'
    return found[min(found)]


def parse_limit(text):
    name, _, bounds = text.partition('=')
    lo, _, hi = bounds.partition(':')
    if not name or not _:
        raise RecordError(f'limit "{text}" is not name=lo:hi')
    return name, (float(lo) if lo else None, float(hi) if hi else None)


def judge(value, bounds):
    lo, hi = bounds
    if lo is not None and value < lo:
        return False
    if hi is not None and value > hi:
        return False
    return True


def run_order(name):
    """Corners in the configuration's order, then samples by number."""
    order = {'tt': 0, 'slow': 1, 'cold': 2, 'fast': 3}
    corner = name.split('_')[0]
    m = re.search(r'sample_(\d+)$', name)
    return (order.get(corner, 9), corner, name.split('_sample_')[0], int(m.group(1)) if m else 0)


def table(runs, figures, limits):
    """Rows of the table, and the count of failed runs and missed figures."""
    folders = sorted((d for d in os.listdir(runs) if os.path.isdir(os.path.join(runs, d))), key=run_order)
    if not folders:
        raise RecordError(f'no run folders in {runs}')
    rows = ['| run | ' + ' | '.join(figures) + ' | result |', '|---' * (len(figures) + 2) + '|']
    failed = missed = 0
    for d in folders:
        got = read_figures(os.path.join(runs, d))
        cells = []
        absent = [f for f in figures if f not in got]
        bad = []
        for f in figures:
            if f not in got:
                cells.append('-')
                continue
            ok = judge(got[f], limits[f]) if f in limits else True
            cells.append(f'{got[f]:.4g}' + ('' if ok else ' (miss)'))
            if not ok:
                bad.append(f)
        if absent:
            failed += 1
            result = f'run failed: {last_error(os.path.join(runs, d))}'
        elif bad:
            missed += 1
            result = 'miss: ' + ', '.join(bad)
        else:
            result = 'within limits' if limits else 'recorded'
        rows.append(f'| {d.replace("_", " ")} | ' + ' | '.join(cells) + f' | {result} |')
    return rows, failed, missed, len(folders)


def commit():
    try:
        out = subprocess.run(['git', 'describe', '--always', '--dirty'], capture_output=True, text=True,
                             check=True)
        return out.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return 'unknown (not a git checkout)'


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument('--runs', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--title', required=True)
    ap.add_argument('--target', required=True)
    ap.add_argument('--command', required=True)
    ap.add_argument('--figures', required=True)
    ap.add_argument('--limit', action='append', default=[])
    ap.add_argument('--note', action='append', default=[])
    a = ap.parse_args(argv)
    figures = [f for f in a.figures.split(',') if f]
    limits = dict(parse_limit(x) for x in a.limit)
    for name in limits:
        if name not in figures:
            raise RecordError(f'limit on {name}, which is not a recorded figure')
    rows, failed, missed, count = table(a.runs, figures, limits)
    text = [f'# {a.title}', '',
            f'Written by `make {a.target}` (scripts/record_runs.py) from `{a.command}`, '
            f'at commit {commit()}, on {datetime.date.today().isoformat()}.', '']
    text += [n + '\n' for n in a.note]
    if limits:
        text.append('Limits: ' + ', '.join(
            f'{k} {"" if lo is None else f"at least {lo:g}"}{" and " if lo is not None and hi is not None else ""}'
            f'{"" if hi is None else f"at most {hi:g}"}' for k, (lo, hi) in limits.items()) + '.')
        text.append('')
    text += rows
    text += ['', f'{count} runs: {failed} failed, {missed} outside a limit.']
    with open(a.out, 'w') as fh:
        fh.write('\n'.join(text) + '\n')
    print(f'{a.out}: {count} runs, {failed} failed, {missed} outside a limit')
    return 1 if failed or missed else 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except RecordError as e:
        print(f'record_runs: {e}', file=sys.stderr)
        sys.exit(2)
