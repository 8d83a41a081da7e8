"""The tone, outside CI: searches with the injection tone away from the detector's frequency.

    python3 scripts/tone_cases.py doc/tone_cases.md      (make tone-cases)

1. tt, 0 fF, tone at the detector's free-running frequency (the benches' own
   setting, R3): the reference for the others, and the source of the typical tone.
2. tt, 0 fF, tone 10 MHz above and 10 MHz below that frequency.
3. fast, 0 fF, tone held at the typical corner's detector frequency from run 1:
   what a user meets who starts the tone scan at the nominal frequency.

Each run's figures are judged by record_runs: a run with figures missing is
written down as failed, with its last error line. The residual limit is the
specification's (10 deg); a far tone is expected to miss it, and the record
says what the search did. Exit status 1 when any run failed or missed.
"""
import os
import subprocess
import sys

import record_runs as rr

CONFIG = 'signoff/captrim.toml'
FIGURES = ['f_det_mhz', 'code', 'null_code', 'code_error_lsb', 'residual_deg', 'vph_zero_mv',
           'lock_det_ppm', 'lock_ref_ppm']
LIMITS = {'residual_deg': (-10.0, 10.0)}
OUT = 'build/tone'


def sim(name, corner, at, cores=1):
    cmd = ['signoff', 'sim', CONFIG, 'search', '--corner', corner, '--samples', '0', '--at', 'csb=0',
           '-j', str(cores), '--out', f'{OUT}/{name}']
    for a in at:
        cmd += ['--at', a]
    with open(f'{OUT}/{name}.log', 'w') as log:
        code = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT).returncode
    # signoff sim exits 1 at 0 fF, since no sensitivity row reads such a run: each run is judged below
    return ' '.join(cmd), code


def typical_tone():
    """The detector's free-running frequency at tt from run 1, in Hz."""
    runs = f'{OUT}/tt_nominal/spec/search'
    folders = [d for d in os.listdir(runs) if d.startswith('tt')] if os.path.isdir(runs) else []
    if len(folders) != 1:
        raise rr.RecordError(f'run 1 left {len(folders)} run folders in {runs}, need 1')
    got = rr.read_figures(os.path.join(runs, folders[0]))
    if 'f_det_mhz' not in got:
        raise rr.RecordError('run 1 printed no f_det_mhz: the typical tone is unknown')
    return got['f_det_mhz'] * 1e6


def main(path):
    os.makedirs(OUT, exist_ok=True)
    commands = []
    commands.append(sim('tt_nominal', 'tt', []))
    tone = typical_tone()
    commands.append(sim('tt_off', 'tt', ['tone_off=10e6,-10e6'], cores=2))
    commands.append(sim('fast_tt_tone', 'fast', [f'tone={tone:.6e}']))
    text = ['# The tone away from the detector', '',
            f'Written by `make tone-cases` (scripts/tone_cases.py), at commit {rr.commit()}. '
            'Three sets of whole-circuit searches at 0 fF, each one `signoff sim` run:', '']
    for cmd, code in commands:
        text.append(f'- `{cmd}` (exit {code})')
    text += ['', f'The typical tone, the detector\'s free-running frequency at tt read in run 1\'s prefix: '
             f'{tone / 1e6:.3f} MHz. lock_det_ppm and lock_ref_ppm are each oscillator\'s mean frequency '
             'against the tone over the last 5 ns of the zero window: a few ppm is locked, hundreds or more '
             'is beating.', '']
    failed = missed = 0
    for title, name in (('tt, tone at the detector\'s frequency', 'tt_nominal'),
                        ('tt, tone 10 MHz above and below', 'tt_off'),
                        ('fast, tone at the typical corner\'s frequency', 'fast_tt_tone')):
        rows, f, m, n = rr.table(f'{OUT}/{name}/spec/search', FIGURES, LIMITS)
        failed += f
        missed += m
        text += [f'## {title}', ''] + rows + ['', f'{n} runs: {f} failed, {m} outside the residual limit.', '']
    with open(path, 'w') as fh:
        fh.write('\n'.join(text))
    print(f'{path}: {failed} failed, {missed} outside the residual limit')
    return 1 if failed or missed else 0


if __name__ == '__main__':
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else 'doc/tone_cases.md'))
    except rr.RecordError as e:
        print(f'tone_cases: {e}', file=sys.stderr)
        sys.exit(2)
