"""kicks.py: seeded start-up kicks, their size, length and end."""
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, '..', 'benches', 'kicks.py')


def read(path):
    """{subcircuit: (times, values)} from the written include file."""
    kicks, name, points = {}, None, []
    for line in open(path):
        words = line.split()
        if line.startswith('.subckt'):
            name, points = words[1], []
        elif line.startswith('I1'):
            points += [float(w) for w in line.split('PWL(')[1].split()]
        elif line.startswith('+'):
            points += [float(w) for w in line[1:].replace(')', ' ').split()]
        elif line.startswith('.ends'):
            kicks[name] = (np.array(points[0::2]), np.array(points[1::2]))
    return kicks


def test_kicks_size_length_and_seeds(tmp_path):
    out = tmp_path / 'kicks.inc'
    r = subprocess.run([sys.executable, SCRIPT, str(out)], capture_output=True, text=True)
    assert r.returncode == 0
    kicks = read(out)
    assert sorted(kicks) == ['kick20_detector', 'kick20_reference', 'kick60_detector', 'kick60_reference']
    for name, (times, values) in kicks.items():
        end = int(name[4:6]) * 1e-9
        assert abs(times[-1] - end) < 1e-15 and values[-1] == 0 and values[0] == 0
        assert np.allclose(np.diff(times[:-1]), 10e-12, rtol=1e-3)
        # 2 uA rms: 2000 or 6000 draws, within 5 %
        assert abs(np.sqrt(np.mean(values[1:-1] ** 2)) - 2e-6) < 0.1e-6
    # each tank its own seed; a longer kick starts as the shorter one
    assert not np.allclose(kicks['kick20_detector'][1][1:50], kicks['kick20_reference'][1][1:50])
    assert np.allclose(kicks['kick20_detector'][1][1:-1], kicks['kick60_detector'][1][1:2000])


def test_no_output_path_fails():
    r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True)
    assert r.returncode != 0
