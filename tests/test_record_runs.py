"""Run records: figures read, limits judged both ways, failed runs kept and counted."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import record_runs as rr  # noqa: E402

RUNS = os.path.join(os.path.dirname(__file__), 'cases', 'record', 'spec', 'search')


def test_post_log_wins_over_the_deck():
    # garbled numbers (1.2.3, --4) in the same log are not figures
    got = rr.read_figures(os.path.join(RUNS, 'tt_csb_0.0'))
    assert got == {'code': 32.0, 'residual_deg': 0.025}


def test_limits_both_sides():
    assert rr.judge(10.0, (-10.0, 10.0))
    assert not rr.judge(10.01, (-10.0, 10.0))
    assert not rr.judge(-10.5, (-10.0, 10.0))
    assert rr.judge(-10.5, (None, 10.0))
    assert rr.parse_limit('residual_deg=-10:10') == ('residual_deg', (-10.0, 10.0))
    assert rr.parse_limit('x=:3') == ('x', (None, 3.0))
    with pytest.raises(rr.RecordError):
        rr.parse_limit('residual_deg')


def test_table_keeps_failures_in_order():
    rows, failed, missed, count = rr.table(RUNS, ['code', 'residual_deg'], {'residual_deg': (-10.0, 10.0)})
    assert count == 4 and failed == 1 and missed == 1
    body = rows[2:]
    # tt first, then slow without mismatch, then samples by number (2 before 10)
    assert body[0].startswith('| tt csb 0.0 |') and 'within limits' in body[0]
    assert body[1].startswith('| slow csb 0.0 |') and '-10.5 (miss)' in body[1]
    assert body[2].startswith('| slow csb 0.0 sample 2 |') and 'within limits' in body[2]
    assert body[3].startswith('| slow csb 0.0 sample 10 |') and 'run failed: Error: timestep too small' in body[3]


def test_exit_status_and_missing_folder(tmp_path):
    out = tmp_path / 'r.md'
    argv = ['--runs', RUNS, '--out', str(out), '--title', 't', '--target', 'x', '--command', 'c',
            '--figures', 'code,residual_deg', '--limit', 'residual_deg=-10:10']
    assert rr.main(argv) == 1
    text = out.read_text()
    assert '4 runs: 1 failed, 1 outside a limit.' in text and '`make x`' in text
    with pytest.raises(rr.RecordError):
        rr.table(str(tmp_path), ['code'], {})
    with pytest.raises(rr.RecordError):
        rr.main(argv[:-2] + ['--limit', 'lock_ppm=-5:5'])
