"""CPU time and peak memory of each bench run"""

import concurrent.futures
import os
import shutil
import subprocess
import sys

CONFIG = "signoff/captrim.toml"
OUT = "build/run_cost"

# Bench, corner and parameters of each measured run
RUNS = [
    ("search", "slow", "csb=5e-15"),
    ("search", "tt", "csb=5e-15"),
    ("search", "tt", "csb=0"),
    ("sense", "tt", None),
    ("swing", "tt", None),
    ("lock", "tt", None),
    ("trim", "tt", None),
    ("vdev", "tt", None),
    ("pd", "tt", None),
    ("comp", "tt", None),
    ("bias", "tt", None),
    ("bank", "tt", None),
]


def command(bench, corner, at, folder):
    line = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", folder]
    if at:
        line += ["--at", at]
    return line


def measure(run):
    bench, corner, at = run
    name = "_".join(part.replace("=", "_") for part in run if part)
    folder = os.path.join(OUT, name)
    timing = os.path.join(OUT, name + ".time")
    line = command(bench, corner, at, folder)
    log_path = os.path.join(OUT, name + ".log")
    with open(log_path, "w") as log:
        subprocess.run(["/usr/bin/time", "-f", "%U %S %M %e", "-o", timing] + line,
                       stdout=log, stderr=subprocess.STDOUT)
    # signoff sim also fails where a row cannot read this run (the steps at 0 fF), so the
    # bench's own figure line decides whether the run itself worked
    with open(log_path) as log:
        worked = any(entry.startswith(f"{bench} {corner}") and ": " in entry and " = " not in entry
                     and "=" in entry for entry in log)
    try:
        user, system, peak_kb, wall = open(timing).read().split()[-4:]
        figures = (float(user) + float(system), int(peak_kb) / 1024, float(wall))
    except (OSError, ValueError):
        figures = None
    return run, line, 0 if worked else 1, figures


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    if not shutil.which("signoff") or not os.path.exists("/usr/bin/time"):
        print("run_cost: signoff or /usr/bin/time missing", file=sys.stderr)
        sys.exit(1)
    os.makedirs(OUT, exist_ok=True)
    print(f"run_cost: {len(RUNS)} runs, {workers} at a time, results in {OUT}")
    failed = 0
    rows = []
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        for run, line, code, figures in pool.map(measure, RUNS):
            shown = " ".join(line)
            if code != 0 or figures is None:
                failed += 1
                print(f"run_cost: failed ({code}): {shown}")
                rows.append(f"| {run[0]} | {run[1]} | {run[2] or ''} | failed | | | `{shown}` |")
                continue
            cpu, peak, wall = figures
            print(f"run_cost: {run[0]} {run[1]} {run[2] or ''}: {cpu:.0f} s CPU, {peak:.0f} MB")
            rows.append(f"| {run[0]} | {run[1]} | {run[2] or ''} | {cpu:.0f} | {wall:.0f} | {peak:.0f} | `{shown}` |")
    print()
    print("| Bench | Corner | Parameters | CPU (s) | Wall (s) | Peak memory (MB) | Command |")
    print("|---|---|---|---|---|---|---|")
    print("\n".join(rows))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
