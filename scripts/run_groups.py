"""Time of each bench's runs in a signoff run folder, and of each CI group.

Every folder that holds a run's deck or command line (run.sp, run.log.cmd) is one run; its time is
the span from its oldest file to its newest. A command bench's folder (command.log.cmd) is one run
unless folders below it hold its runs (the model bench's block runs), which then count instead. A
run holds one thread, so with a core for each run its span is its CPU time; on a busier machine the
spans add to more than the CPU time, and each group's share of the spans is what this gives.

    python3 scripts/run_groups.py build/signoff/captrim [build/signoff/ilo_pair ...]
"""
import os
import sys

RUN_FILES = ('run.sp', 'run.log.cmd')
COMMAND_FILE = 'command.log.cmd'
GROUPS = {'search': 'searches', 'model': 'model bench'}


def runs(root):
    """{(kind, bench): [seconds of each run]} under a signoff run folder."""
    if not os.path.isdir(root):
        raise ValueError(f'{root}: no such run folder')
    found, found_folders = {}, []
    for folder, _, files in os.walk(root, topdown=False):
        if not any(name in files for name in RUN_FILES):
            if COMMAND_FILE not in files:
                continue
            below = [other for other in found_folders if other.startswith(folder + os.sep)]
            if below:
                continue
        found_folders.append(folder)
        parts = os.path.relpath(folder, root).split(os.sep)
        if len(parts) < 2:
            raise ValueError(f'{folder}: a run outside any bench folder')
        times = [os.path.getmtime(os.path.join(folder, name)) for name in files]
        found.setdefault((parts[0], parts[1]), []).append(max(times) - min(times))
    if not found:
        raise ValueError(f'{root}: no run folder in it')
    return found


def main(argv):
    if len(argv) < 2:
        sys.stderr.write('usage: run_groups.py RUN_FOLDER [RUN_FOLDER ...]\n')
        return 2
    groups = {}
    try:
        for root in argv[1:]:
            name = os.path.basename(os.path.normpath(root))
            for (kind, bench), seconds in sorted(runs(root).items()):
                print(f'{name} {kind} {bench}: {len(seconds)} runs, {sum(seconds):.0f} s, longest {max(seconds):.0f} s')
                group = GROUPS.get(bench, 'other benches') if kind == 'spec' else f'{kind} checks'
                groups[group] = groups.get(group, 0.0) + sum(seconds)
    except ValueError as error:
        sys.stderr.write(f'run_groups: {error}\n')
        return 1
    total = sum(groups.values())
    for group, seconds in sorted(groups.items()):
        print(f'group {group}: {seconds / 60:.1f} min, {seconds / total:.1%} of the spans')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
