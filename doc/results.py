# Prints the README's results table from a sign-off run: python3 doc/results.py [RUN_FOLDER]
# RUN_FOLDER is build/signoff/binharv by default; the table gives each row's figures at each corner and
# over the mismatch samples, with the row's status in that run.
import csv
import json
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot"]


def rows_of(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    if "include" in config:
        rows += rows_of(Path(config["include"]))
    rows += config.get("spec", [])
    return rows


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']} {unit}".strip()
    return f"at most {row['max']} {unit}".strip()


def span(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    text = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    return text


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/binharv")
    values = defaultdict(lambda: defaultdict(list))
    with open(folder / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()
            key = "mismatch" if "sample" in where else where[0]
            values[record["row"]][key].append(float(record["value"]))
    report = json.loads((folder / "report.json").read_text())
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}

    print("| row | limit | tt | slow_cold | fast_hot | mismatch at tt | status |")
    print("|---|---|---|---|---|---|---|")
    for row in rows_of(Path("signoff/binharv.toml")):
        name = row["name"]
        found = values.get(name, {})
        cells = [span(found.get(corner, [])) for corner in CORNERS]
        samples = found.get("mismatch", [])
        mismatch = f"{span(samples)} ({len(samples)} runs)" if samples else ""
        verdict = status.get(name, "not run")
        if row.get("stretch"):
            verdict += ", stretch"
        print(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {mismatch} | {verdict} |")

    # TRIM CODES
    codes = defaultdict(set)
    for log in sorted((folder / "spec" / "regulation").glob("*/command.log")):
        run = log.parent.name
        key = "mismatch" if "_sample_" in run else run.split("_iload")[0]
        for line in log.read_text().splitlines():
            if line.startswith("trim_code = "):
                codes[key].add(int(line.split("=")[1]))
    print()
    print("| trim code | " + " | ".join(CORNERS) + " | mismatch at tt |")
    print("|---|---|---|---|---|")
    print("| regulation runs | " + " | ".join(
        ", ".join(str(code) for code in sorted(codes.get(key, ()))) for key in CORNERS + ["mismatch"]) + " |")


main()
