# Strong-driver study: worst figures of tran bench reports
"""Reads reports of `wedge-ibis verify --bench tran` and prints, for each report and column, the
worst delay, 20 % to 80 % and voltage error on the verification loads and on the model's own
fixtures, with the load and edge of each worst. With --compact, one row a report, typ / min / max.
Usage: summarise.py [--compact] LABEL=REPORT.md ..."""
import sys

HEAD = "| Column | Load | Edge | Delay transistor"


def tables(path):
    """The load table and the fixture table of a report, each a list of rows."""
    found, current, fixtures_next = {}, None, False
    for line in open(path, encoding="utf-8"):
        line = line.rstrip("\n")
        if line.startswith("Playback into the model's own fixtures"):
            fixtures_next = True
        elif line.startswith("Playback of only the first two"):
            fixtures_next = None
        if line.startswith(HEAD):
            key = "fixtures" if fixtures_next else ("loads" if fixtures_next is False else "two")
            current = found.setdefault(key, [])
            continue
        if current is not None and line.startswith("| ") and not line.startswith("| ---"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) != 10:
                raise SystemExit(f"{path}: a table row has {len(cells)} cells: {line}")
            current.append(cells)
        elif not line.startswith("|"):
            current = None
    for key in ("loads", "fixtures"):
        if key not in found:
            raise SystemExit(f"{path}: no {key} table")
    return found


def worst(rows, column, index):
    picked = [row for row in rows if row[0] == column]
    if not picked:
        return None
    row = max(picked, key=lambda row: float(row[index]))
    return float(row[index]), f"{row[1]} {row[2]}"


def compact(arguments):
    """One row a report: worst delay and 20 % to 80 % error on the loads and the fixtures, typ / min / max."""
    print("| Run | Loads: delay (%) | Loads: 20-80 % (%) | Fixtures: delay (%) | Fixtures: 20-80 % (%) | Largest voltage error (% of swing) |")
    print("| --- | --- | --- | --- | --- | --- |")
    for argument in arguments:
        label, path = argument.split("=", 1)
        found = tables(path)
        cells = []
        for key, index in (("loads", 7), ("loads", 8), ("fixtures", 7), ("fixtures", 8)):
            values = [worst(found[key], column, index) for column in ("typ", "min", "max")]
            if any(value is None for value in values):
                raise SystemExit(f"{path}: a column is missing from the {key} table")
            cells.append(" / ".join(f"{value[0]:.1f}" for value in values))
        voltage = max(float(row[9]) for key in ("loads", "fixtures") for row in found[key])
        print(f"| {label} | {' | '.join(cells)} | {voltage:.1f} |")


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    if sys.argv[1] == "--compact":
        compact(sys.argv[2:])
        return
    print("| Run | Column | Set | Delay error (%) | 20-80 % error (%) | Voltage error (% of swing) | Worst 20-80 % at |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for argument in sys.argv[1:]:
        label, path = argument.split("=", 1)
        found = tables(path)
        for column in ("typ", "min", "max"):
            for key in ("loads", "fixtures"):
                figures = [worst(found[key], column, index) for index in (7, 8, 9)]
                if figures[0] is None:
                    continue
                print(f"| {label} | {column} | {key} | {figures[0][0]:.2f} | {figures[1][0]:.2f} | {figures[2][0]:.2f} | {figures[1][1]} |")


main()
