"""Record doc from signoff's table

    python3 scripts/record_doc.py --runs DIR --exit CODE --command C --commit ID
        --title T --target T [--values] [--note TEXT ...] DOC

Copies DIR/spec/table.md, which `signoff sim ... --out DIR` wrote, under a header that gives the
command and the commit, and with --values the rows of DIR/spec/values.csv (row, where, value,
unit), as written. It judges nothing: the verdicts are signoff's.

signoff sim exits 0 when every row is met and 1 when a row misses or a run fails; any other
exit is a run that did not finish (2: the configuration or a row can't be run). A run that
fails leaves its rows 'not measured' in the table. So the doc is written on exit 0 or 1 with a
whole table and no row 'not measured'; otherwise nothing is written and the script exits 1.
"""
import csv
import datetime
import os

import doc_command

HEADER = ['Row', 'Limit', 'Worst', 'Unit', 'Where', 'Least', 'Greatest', 'Status']
VALUES = ['row', 'where', 'value', 'unit']


class RecordError(Exception):
    pass


def cells(line):
    """The cells of a markdown table line; an escaped | stays in its cell."""
    line = line.strip()
    if not (line.startswith('|') and line.endswith('|')) or len(line) < 2:
        raise RecordError(f'not a table line: {line[:80]!r}')
    parts, cell, escaped = [], '', False
    for ch in line[1:-1]:
        if escaped:
            cell += ch
            escaped = False
        elif ch == '\\':
            cell += ch
            escaped = True
        elif ch == '|':
            parts.append(cell.strip())
            cell = ''
        else:
            cell += ch
    parts.append(cell.strip())
    return parts


def read_table(path):
    """signoff's table: its lines as written, and each row's cells."""
    if not os.path.exists(path):
        raise RecordError(f'{path} is missing: signoff sim wrote no table')
    with open(path) as fh:
        lines = [ln.rstrip('\n') for ln in fh if ln.strip()]
    if len(lines) < 2 or cells(lines[0]) != HEADER or set(''.join(cells(lines[1]))) - set('-:'):
        raise RecordError(f'{path} does not begin with signoff\'s header ({" | ".join(HEADER)})')
    rows = [cells(ln) for ln in lines[2:]]
    for r in rows:
        if len(r) != len(HEADER):
            raise RecordError(f'{path}: a line has {len(r)} cells, not {len(HEADER)}: {" | ".join(r)[:80]}')
    if not rows:
        raise RecordError(f'{path} has no rows')
    return lines, rows


def read_values(path):
    """The rows of signoff's values.csv, the columns row, where, value and unit."""
    if not os.path.exists(path):
        raise RecordError(f'{path} is missing')
    with open(path, newline='') as fh:
        reader = csv.DictReader(fh)
        if not reader.fieldnames or any(name not in reader.fieldnames for name in VALUES):
            raise RecordError(f'{path} lacks the columns {", ".join(VALUES)}')
        found = []
        for line in reader:
            if None in line or any(line[name] is None for name in VALUES):
                raise RecordError(f'{path}: a line has the wrong number of columns')
            found.append([line[name] for name in VALUES])
    return found


def not_measured(rows):
    """Rows whose status signoff gave as 'not measured': a run failed or printed no figure."""
    return [r[0] for r in rows if r[7].startswith('not measured')]


def check(code, rows):
    """Why this run can't stand as a record, or ''."""
    if code not in (0, 1):
        return f'signoff sim exited {code}: the run did not finish'
    if lost := not_measured(rows):
        return 'a run failed or printed no figure, so signoff measured no value for: ' + '; '.join(lost)
    if code == 1 and not any('missed' in r[7] and '(stretch)' not in r[7] for r in rows):
        return 'signoff sim exited 1 and its table shows no row missed: a run that no row reads failed'
    return ''


def write_doc(path, a, table_lines, values):
    words = {0: 'every row that gates was met',
             1: 'a row that gates missed; the table shows which'}[a.exit]
    text = [f'# {a.title}', '',
            f'Written by `make {a.target}` (scripts/record_doc.py) from `{a.command}`, at commit {a.commit}, '
            f'on {datetime.date.today().isoformat()}. signoff sim exited {a.exit}: {words}. A stretch row '
            'is printed and gates nothing. The table is signoff\'s own (spec/table.md of the run), copied.', '']
    for note in a.note:
        text += [note, '']
    text += ['## signoff\'s table', ''] + table_lines
    if values is not None:
        text += ['', '## Each value', '',
                 'Every value that signoff read for a row, as it wrote them (spec/values.csv of the run).', '',
                 '| ' + ' | '.join(VALUES) + ' |', '|---' * len(VALUES) + '|']
        text += ['| ' + ' | '.join(v.replace('|', r'\|') for v in line) + ' |' for line in values]
    with open(path, 'w') as fh:
        fh.write('\n'.join(text) + '\n')


def main(argv=None):
    ap = doc_command.arguments(__doc__)
    ap.add_argument('--runs', required=True, help='the --out folder of signoff sim')
    ap.add_argument('--exit', type=int, required=True, help="signoff sim's exit status")
    ap.add_argument('--command', required=True)
    ap.add_argument('--commit', required=True)
    ap.add_argument('--title', required=True)
    ap.add_argument('--target', required=True)
    ap.add_argument('--values', action='store_true', help="copy values.csv's rows too")
    ap.add_argument('--note', action='append', default=[])
    a = ap.parse_args(argv)
    spec = os.path.join(a.runs, 'spec')
    if a.exit not in (0, 1):
        raise RecordError(f'signoff sim exited {a.exit}: the run did not finish')
    table_lines, rows = read_table(os.path.join(spec, 'table.md'))
    values = read_values(os.path.join(spec, 'values.csv')) if a.values else None
    if why := check(a.exit, rows):
        raise RecordError(why)
    write_doc(a.doc, a, table_lines, values)
    print('\n'.join(table_lines))
    print(f'{a.doc}: {len(rows)} rows of signoff\'s table; signoff sim exited {a.exit}')
    return 0


if __name__ == '__main__':
    doc_command.run(main, 'record_doc', RecordError, '; the doc is left as it was')
