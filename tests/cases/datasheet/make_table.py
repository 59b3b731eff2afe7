"""Write spec/table.md of the datasheet case from its values.csv and configuration, in the layout that signoff gives it.

tests/test_datasheet.py writes the table afresh into each case run, so that it follows values.csv.
"""

import csv
import sys
import tomllib
from pathlib import Path

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


def margin(row, value):
    bounds = [(1, row.get("min")), (-1, row.get("max"))]
    return min((sense * (value - bound) for sense, bound in bounds if bound is not None), default=0)


def limit(row):
    words = [f"at {word} {bound:.7g}" for word, bound in (("least", row.get("min")), ("most", row.get("max")))
             if bound is not None]
    return ", ".join(words) or "no limit"


def table(case):
    case = Path(case)
    rows = [*tomllib.loads((case / "integrating_sampler.limits.toml").read_text()).get("spec", []),
            *tomllib.loads((case / "integrating_sampler.toml").read_text()).get("spec", [])]
    values = {}
    with (case / "values.csv").open() as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append((float(line["value"]), line["where"]))

    lines = [HEADER, "|---" * 8 + "|"]
    for row in rows:
        found = values[row["name"]]
        worst = min(found, key=lambda pair: margin(row, pair[0]))
        figures = [value for value, _ in found]
        status = ("met" if margin(row, worst[0]) >= 0 else "missed") + (" (stretch)" if row.get("stretch") else "")
        cells = [(row.get("about") or row["name"]).replace("|", r"\|"), limit(row), f"{worst[0]:.5g}",
                 row.get("unit", ""), worst[1], f"{min(figures):.5g}", f"{max(figures):.5g}", status]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(table(sys.argv[1]))
