"""The datasheet's specification table, by corner, from the values that signoff wrote

signoff writes spec/values.csv (row, where, value, unit, netlist) for every run of every row. This
script lays those values out with one column a corner and writes them between the markers of
doc/datasheet.md. It copies figures; it judges none (the status is signoff's, in its table.md).

    python3 scripts/datasheet_table.py doc/datasheet.md --run "NAME" VALUES.csv [VALUES.csv ...]
"""

import csv
import math

import doc_command

CORNERS = ("tt", "slow", "cold", "fast")
BEGIN = "<!-- specification table: written by scripts/datasheet_table.py -->"
END = "<!-- end of specification table -->"

# Each row the table shows, in order: (row, what, source). Source: which netlist the figure comes from
EXTRACTED = "extracted pair, other blocks schematic"
ROWS = (
    ("trim_range_up", "Trim range above mid-code", "extracted pair (trim bench)"),
    ("trim_range_down", "Trim range below mid-code", "extracted pair (trim bench)"),
    ("trim_step", "Largest trim step, every code and offset cell", "extracted pair (bank bench)"),
    ("tank_coupling", "Coupling between the two tanks", "extracted pair"),
    ("residual", "Residual after the whole search, 0 and 5 fF", EXTRACTED),
    ("residual_tt", "Residual after the whole search at tt, 0 and 5 fF", EXTRACTED),
    ("residual_mismatch", "Residual under mismatch, 8 samples, 0 fF", EXTRACTED),
    ("offset_before_trim", "Offset between the tanks before trim, mismatch (reported)", EXTRACTED),
    ("sensitivity", "Sensitivity, sense bench", EXTRACTED),
    ("sensitivity_stretch", "Sensitivity, sense bench (stretch row)", EXTRACTED),
    ("main_sensitivity", "Sensitivity after the search, 5 fF", EXTRACTED),
    ("main_output", "Output per attofarad off chip (reported)", EXTRACTED),
    ("supply_current", "Supply current", EXTRACTED),
    ("swing", "Tank swing after start-up from rest", EXTRACTED),
    ("device_voltage", "Largest device voltage of the pair", EXTRACTED),
    ("bias_startup", "Reference start-up ratio", "schematic"),
    ("bias_loop", "Reference loop gain", "schematic"),
    ("comp_offset", "Comparator offset, 3 sigma of 8 samples", "schematic"),
    ("comp_resolve", "Smallest input resolved in one 5 ns cycle", "schematic"),
    ("pd_gain", "Multiplier gain", "schematic"),
    ("pd_offset", "Multiplier offset, 3 sigma of 8 samples", "schematic"),
    ("follower_gain", "Output follower gain", "schematic"),
    ("model_agreement", "Model against transistors over +-500 aF", "model, fitted to the extracted pair"),
    ("model_lock_range", "Sense lock range the model takes", "extracted pair (model bench)"),
    ("model_agreement_corners", "Model against transistors over +-500 aF", "model, fitted to the extracted pair"),
    ("model_lock_range_corners", "Sense lock range the model takes", "extracted pair (model bench)"),
    ("logic_bench", "Logic bench failures", "RTL"),
    ("logic_reset", "Outputs unknown after reset", "RTL"),
    ("flow_slack_slow", "Slack at slow, 5 % derate", "routed netlist"),
    ("flow_slack_fast", "Slack at fast, 5 % derate", "routed netlist"),
    ("flow_violations", "Routing and DRC violations", "routed layout"),
)


class TableError(Exception):
    """Values that cannot be laid out."""


def read_values(path):
    """Rows of a signoff values.csv: {row: [(where, value, unit), ...]}."""
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != ["row", "where", "value", "unit", "netlist"]:
                raise TableError(f"{path}: header {header} is not signoff's values.csv")
            values = {}
            for number, fields in enumerate(reader, start=2):
                if len(fields) != 5:
                    raise TableError(f"{path}:{number}: {len(fields)} fields, not 5")
                row, where, text, unit, _ = fields
                try:
                    value = float(text)
                except ValueError as error:
                    raise TableError(f"{path}:{number}: value '{text}' is not a number") from error
                if not math.isfinite(value):
                    raise TableError(f"{path}:{number}: value '{text}' is not finite")
                values.setdefault(row, []).append((where, value, unit))
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from error
    return values


def fmt(value):
    return f"{value:.4g}"


def corner_cell(entries, corner):
    """The values a corner holds: one, or least to greatest with the number of runs."""
    mine = [value for where, value, _ in entries if where.split()[0].rstrip(",") == corner]
    if not mine:
        return ""
    if len(mine) == 1:
        return fmt(mine[0])
    return f"{fmt(min(mine))} to {fmt(max(mine))} ({len(mine)} values)"


def table(values):
    """Markdown lines: one line a row that the values hold, corners as columns."""
    known = {row for row, _, _ in ROWS}
    unknown = sorted(set(values) - known)
    if unknown:
        raise TableError(f"rows the table does not describe: {', '.join(unknown)}")
    lines = ["| Figure | Row | " + " | ".join(CORNERS) + " | Unit | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row, what, source in ROWS:
        if row not in values:
            continue
        entries = values[row]
        units = {unit for _, _, unit in entries}
        if len(units) != 1:
            raise TableError(f"row {row} has more than one unit: {sorted(units)}")
        cells = [corner_cell(entries, corner) for corner in CORNERS]
        if not any(cells):
            raise TableError(f"row {row} has no value at {', '.join(CORNERS)}")
        lines.append(f"| {what} | {row} | " + " | ".join(cells) + f" | {units.pop()} | {source} |")
    return lines


def merge(paths):
    merged = {}
    for path in paths:
        for row, entries in read_values(path).items():
            # Two configurations may hold one row (the drawn core's rows in both): equal values only
            if row in merged and sorted(merged[row]) != sorted(entries):
                raise TableError(f"row {row} differs between values files")
            merged[row] = entries
    return merged


def write(doc, lines, run):
    try:
        with open(doc) as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"{doc}: cannot read ({error.strerror})") from error
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{doc}: needs one '{BEGIN}' line before one '{END}' line")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = [BEGIN, f"Values from {run}.", ""] + lines + [END]
    with open(doc, "w") as handle:
        handle.write(head + "\n".join(body) + tail)


def main(argv=None):
    parser = doc_command.arguments(__doc__)
    parser.add_argument("--run", required=True, help="the run the values come from, named in the doc")
    parser.add_argument("values", nargs="+")
    args = parser.parse_args(argv)
    write(args.doc, table(merge(args.values)), args.run)
    return 0


if __name__ == "__main__":
    doc_command.run(main, "datasheet_table", TableError)
