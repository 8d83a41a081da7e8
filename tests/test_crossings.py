"""Corner crossings: rows read through includes, figures read strictly, limits judged both ways,
failed runs counted as failed, and the record written with its failures."""
import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'scripts'))
import crossings as cx  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), '..'))
CASES = os.path.join(os.path.dirname(__file__), 'cases', 'crossings')
SPEC = os.path.join(CASES, 'spec')


def rows():
    return cx.load_rows('rows.toml', root=CASES)


def run(bench, corner, summary=None):
    return cx.judge_run(bench, corner, os.path.join(SPEC, bench, corner), rows(), summary)


def verdicts(result):
    return {x.row.name: x.verdict for x in result.rows}


def test_rows_follow_the_include_and_sort_by_kind():
    got = {r.name: (r.bench, r.figure, r.kind) for r in rows()}
    assert got == {
        'pd_gain': ('pd', 'kpd_v_per_rad', 'binding'),
        'pd_offset': ('pd', 'offset_mv', 'mismatch'),
        'trim_step': ('bank', 'step_max_af', 'tt only'),
        'bank_q': ('bank', 'q_min', 'stretch'),
        'comp_resolve': ('comp', 'resolve_uv', 'binding'),
        'swing': ('swing', 'swing_mvpp', 'binding'),
    }


def test_known_answer():
    r = run('pd', 'good')
    assert not r.failed and not r.missed
    assert verdicts(r) == {'pd_gain': 'met', 'pd_offset': 'mismatch'}
    # the mismatch row's nominal figure is kept, above its max but not judged
    assert r.figures['offset_mv'] == [7.1] and r.figures['kpd_v_per_rad'] == [0.3512]
    assert r.cell() == 'met'


def test_below_a_min_misses_and_above_it_meets():
    assert verdicts(run('pd', 'low'))['pd_gain'] == 'miss'
    row = next(r for r in rows() if r.name == 'pd_gain')
    assert cx.judge_row(row, [0.2]) == 'met'
    assert cx.judge_row(row, [0.1999]) == 'miss'
    assert cx.judge_row(row, [5.0]) == 'met'


def test_above_a_max_misses_and_below_it_meets():
    high = run('comp', 'high')
    assert verdicts(high)['comp_resolve'] == 'miss' and not high.failed and high.cell() == 'miss'
    # every value printed under the name is judged, not only the last
    assert high.figures['resolve_uv'] == [120.0, 620.0]
    ok = run('comp', 'ok')
    assert verdicts(ok)['comp_resolve'] == 'met' and not ok.failed
    row = next(r for r in rows() if r.name == 'comp_resolve')
    assert cx.judge_row(row, [500.0]) == 'met' and cx.judge_row(row, [500.01]) == 'miss'


def test_negative_value_does_not_meet_a_lone_max():
    assert verdicts(run('comp', 'negative'))['comp_resolve'] == 'miss'


def test_tt_only_row_outside_is_marked_not_missed():
    r = run('bank', 'tt_only')
    assert verdicts(r) == {'trim_step': 'tt only', 'bank_q': 'stretch'}
    assert not r.failed and not r.missed and r.outside_tt_only
    assert r.cell() == 'outside (row names tt only)'


def test_missing_figure_is_a_failed_run():
    r = run('pd', 'missing')
    assert r.failed and r.faults == ['figure kpd_v_per_rad (row pd_gain) was not printed']
    assert verdicts(r)['pd_gain'] == 'no figure' and not r.missed and r.cell() == 'FAILED'
    # post.log replaces run.log's swing_mvpp name only when it prints one; here its script crashed
    r = run('swing', 'missing')
    assert r.failed
    assert any('Traceback' in f for f in r.faults)
    assert r.cell() == 'FAILED'
    # the row's figure is read from the deck here, but the crash still fails the run
    r = run('lock', 'partial')
    assert r.failed and r.faults == ['figure sens_deg_per_af was not printed']
    r = run('pd', 'nan')
    assert r.failed and verdicts(r)['pd_gain'] == 'no figure'
    assert any('is not a number' in f for f in r.faults)
    r = run('pd', 'absent')
    assert r.failed and r.faults[0] == 'no run folder: signoff did not run it'


def test_garbled_line_is_not_a_figure():
    figures = cx.read_values(os.path.join(SPEC, 'pd', 'garbled'))
    assert 'kpd_v_per_rad' not in figures and figures == {'offset_mv': [1.0]}
    r = run('pd', 'garbled')
    assert r.failed and verdicts(r)['pd_gain'] == 'no figure'
    # ngspice's measure window after the number is read; a second number is not
    ok = cx.read_values(os.path.join(SPEC, 'comp', 'ok'))
    assert ok['undecided_s'] == [1.03693e-09] and 'bad_window' not in ok


def test_post_script_wins_and_a_fatal_line_voids():
    assert cx.read_values(os.path.join(SPEC, 'swing', 'both')) == {'swing_mvpp': [270.5]}
    assert verdicts(run('swing', 'both'))['swing'] == 'miss'
    crash = run('swing', 'crash')
    assert crash.failed and verdicts(crash)['swing'] == 'met'
    # a failed measure alone is not fatal
    assert cx.fatal_lines(os.path.join(SPEC, 'comp', 'ok')) == []


def test_signoff_summary_fault_fails_the_run():
    with open(os.path.join(CASES, 'sim.log')) as fh:
        summaries = cx.parse_sim_log(fh.read())
    assert set(summaries) == {('pd', 'good'), ('comp', 'voided'), ('comp', 'ok')}
    assert cx.summary_fault(summaries[('pd', 'good')]) is None
    assert cx.summary_fault(summaries[('comp', 'ok')]) is None
    r = run('comp', 'voided', summaries[('comp', 'voided')])
    assert r.failed and r.faults[0].startswith('signoff: ngspice: Timestep too small')
    assert cx.summary_fault("no line 'name = number' was printed")


def test_record_lists_failures_plainly(tmp_path):
    crossings = [cx.Crossing('good', 'tt', 1.2, 27, 'wcs', 'case a'), cx.Crossing('low', 'tt', 1.2, 27, 'wcs', 'b')]
    results = [run('pd', 'good'), run('pd', 'low'), run('swing', 'missing')]
    results[2].corner = 'good'
    failed, missed = cx.counts(results)
    assert [r.corner for r in failed] == ['good'] and [r.corner for r in missed] == ['low']
    out = tmp_path / 'c.md'
    cx.write_doc(out, results, rows(), 'signoff sim x', 'abc123-dirty', '2024-01-01', 'T.', crossings,
                 {'pd': 'gilbert_pd', 'swing': 'osc_core'}, signoff_exit=1)
    text = out.read_text()
    assert 'Written by `make crossings` (scripts/crossings.py)' in text and 'abc123-dirty' in text
    assert '`signoff sim x`' in text and '2024-01-01' in text
    assert '| pd | met | miss |' in text and '| swing | FAILED | not run |' in text
    assert '- FAILED RUN: swing at good:' in text
    assert '- MISS: pd at low: pd_gain pd.kpd_v_per_rad = 0.15 against >= 0.2 V/rad' in text
    assert '3 runs: 1 failed, 1 with a binding row missed' in text


def test_configuration_adds_the_four_crossings():
    data = tomllib.loads(cx.config_text())
    assert data['include'] == 'signoff/captrim.toml'
    got = [(c['name'], c['process'], c['vdd'], c['temp'], c['res'], c['cap'], c['hbt']) for c in data['corner']]
    assert got == [('ss_0c_108', 'ss', 1.08, 0, 'wcs', 'wcs', 'wcs'), ('ff_70c_108', 'ff', 1.08, 70, 'bcs', 'bcs', 'bcs'),
                   ('ss_bcs', 'ss', 1.08, 70, 'bcs', 'bcs', 'bcs'), ('ff_wcs', 'ff', 1.32, 0, 'wcs', 'wcs', 'wcs')]
    # the first crossing is the locked 'cold' corner, as the record says
    with open(os.path.join(ROOT, 'signoff', 'captrim.limits.toml'), 'rb') as fh:
        cold = next(c for c in tomllib.load(fh)['corner'] if c['name'] == 'cold')
    first = cx.CROSSINGS[0]
    assert (cold['process'], cold['vdd'], cold['temp'], cold['res'], cold['cap'], cold['hbt']) == \
        (first.process, first.vdd, first.temp, first.passives, first.passives, first.passives)


def test_signoff_table_is_compared_row_by_row():
    results = [run('pd', 'good'), run('pd', 'low')]
    differ = cx.compare_signoff(results, os.path.join(CASES, 'values.csv'))
    assert differ == ['pd_gain at low: signoff [0.14], here [0.15]']
    assert cx.compare_signoff(results, os.path.join(CASES, 'none.csv')) == [f'{os.path.join(CASES, "none.csv")} is missing']


def test_margin_is_a_share_of_the_limit_both_ways():
    by = {r.name: r for r in rows()}
    m, v = cx.margin(by['pd_gain'], [0.25, 0.21])
    assert v == 0.21 and abs(m - 0.05) < 1e-12
    m, v = cx.margin(by['comp_resolve'], [500.0])
    assert m == 0.0
    m, v = cx.margin(by['comp_resolve'], [620.0, 120.0])
    assert v == 620.0 and abs(m + 0.24) < 1e-12
    got = cx.margins([run('pd', 'good'), run('pd', 'low'), run('pd', 'missing')])
    assert set(got) == {'pd_gain'} and got['pd_gain'][2] == 'low'
