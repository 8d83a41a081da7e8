"""run_groups.py: each run's span from its files' times, summed by bench and group."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, '..', 'scripts'))
import run_groups  # noqa: E402


def make_run(root, path, start, stop):
    folder = root / path
    folder.mkdir(parents=True)
    for name, when in (('run.sp', start), ('run.log', stop), ('waves.txt', (start + stop) / 2)):
        (folder / name).write_text('x')
        os.utime(folder / name, (when, when))


def test_spans_summed_by_bench(tmp_path):
    make_run(tmp_path, 'spec/search/tt_csb_0.0', 1000.0, 1600.0)
    make_run(tmp_path, 'spec/search/slow_csb_0.0', 2000.0, 2450.0)
    make_run(tmp_path, 'spec/pd/tt', 1000.0, 1040.0)
    found = run_groups.runs(str(tmp_path))
    assert sorted(found[('spec', 'search')]) == [450.0, 600.0]
    assert found[('spec', 'pd')] == [40.0]


def test_command_groups_printed(tmp_path):
    make_run(tmp_path, 'spec/search/tt_csb_0.0', 1000.0, 1600.0)
    make_run(tmp_path, 'spec/trim/tt', 0.0, 60.0)
    script = os.path.join(HERE, '..', 'scripts', 'run_groups.py')
    r = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 0
    assert 'group searches: 10.0 min' in r.stdout
    assert 'group other benches: 1.0 min' in r.stdout


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        run_groups.runs(str(tmp_path / 'none'))
    with pytest.raises(ValueError):
        run_groups.runs(str(tmp_path))
    script = os.path.join(HERE, '..', 'scripts', 'run_groups.py')
    r = subprocess.run([sys.executable, script, str(tmp_path / 'none')], capture_output=True, text=True)
    assert r.returncode == 1
