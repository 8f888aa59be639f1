"""Run LICA's short benches at the crossings of benches/crossings.toml and tabulate them against the limits."""

import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lica.fold import is_extracted  # noqa: E402
from lica.report import rst_table  # noqa: E402

CONFIG = "benches/crossings.toml"
BENCHES = ["sparam", "noise", "supply", "wakeup"]
WORK = ROOT / "build/work/crossings"
OUT = ROOT / "build/crossings"
DOC = ROOT / "doc/crossings.rst"
BEGIN, END = ".. crossings table begin", ".. crossings table end"
PARALLEL = 4


def read_config(path, seen=None):
    seen = set() if seen is None else seen
    if path in seen:
        return [], []
    seen.add(path)
    data = tomllib.loads((ROOT / path).read_text())
    includes = data.get("include", [])
    specs = []
    # The included corners are the locked ones; only this file's own are crossings.
    for include in [includes] if isinstance(includes, str) else includes:
        specs += read_config(include, seen)[0]
    return specs + data.get("spec", []), data.get("corner", [])


def limit(row):
    parts = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return " and ".join(part for part in parts if part) + (f" {row['unit']}" if row.get("unit") else "")


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def simulate(bench, corner):
    out = WORK / f"{corner}_{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out.relative_to(ROOT)),
               "-j", "1", "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / "logs").mkdir(parents=True, exist_ok=True)
    (OUT / "logs" / f"{corner}_{bench}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return bench, corner, result, out


def figures_of(stdout, bench, corner):
    for line in stdout.splitlines():
        if line.startswith(f"{bench} {corner}: "):
            pairs = line.split(": ", 1)[1].split(", ")
            return dict(pair.split("=", 1) for pair in pairs if "=" in pair)
    return None


def values_of(out):
    path = out / "spec/values.csv"
    if not path.exists():
        return None
    with open(path) as handle:
        return {entry["row"]: entry["value"] for entry in csv.DictReader(handle)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--doc", action="store_true", help="also write the table into doc/crossings.rst")
    parser.add_argument("--corner", help="these crossings only, with commas between them")
    arguments = parser.parse_args()

    specs, corners = read_config(CONFIG)
    names = [corner["name"] for corner in corners]
    if arguments.corner:
        names = [name for name in names if name in arguments.corner.split(",")]
    # Mismatch rows need the typical corner's samples, so --samples 0 leaves them out here.
    rows = [row for row in specs if row["figure"].split(".")[0] in BENCHES and "samples" not in row]

    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for corner in names for bench in BENCHES]
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))

    # collect
    broken, figures, found = [], [], {}
    for bench, corner, result, out in results:
        printed = figures_of(result.stdout, bench, corner)
        values = values_of(out)
        if printed is None or values is None or result.returncode not in (0, 1):
            broken.append(f"{corner} {bench}: signoff sim exited {result.returncode} without its figures, "
                          f"see build/crossings/logs/{corner}_{bench}.log")
            continue
        figures += [(corner, bench, name, value) for name, value in printed.items()]
        for row in rows:
            if row["figure"].split(".")[0] != bench:
                continue
            text = values.get(row["name"], "")
            if not re.fullmatch(r"[-+0-9.eE]+", text):
                broken.append(f"{corner} {bench}: no figure {row['figure']} for row {row['name']}")
                continue
            found[row["name"], corner] = float(text)

    with open(OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "bench", "figure", "value"])
        writer.writerows(figures)

    # judge
    misses, body = [], []
    for row in rows:
        cells = []
        for corner in names:
            value = found.get((row["name"], corner))
            if value is None:
                cells.append("no run")
            elif "corners" in row:
                cells.append(f"({value:.4g})")
            elif meets(row, value):
                cells.append(f"{value:.4g}")
            else:
                cells.append(f"{value:.4g} miss")
                misses.append(f"miss: {row['name']} at {corner} is {value:.4g} {row.get('unit', '')}, "
                              f"{limit(row)}".replace("  ", " "))
        held = f" (held at {', '.join(row['corners'])})" if "corners" in row else ""
        body.append([row["name"] + held, limit(row), *cells])

    # signoff sim reports these rows as on the schematic even where it simulates the
    # extraction, so the core's netlist of the first run says which it was
    core = WORK / f"{names[0]}_sparam" / "netlists" / "lica_core.spice"
    source = ("on the extracted core with its coils" if core.is_file() and is_extracted(core.read_text())
              else "on the schematic with estimated wire loads")
    date = datetime.date.today().isoformat()
    note = [f"Generated by benches/crossings.py from ``signoff sim {CONFIG} BENCH --corner CASE`` "
            f"of {date}, {source}.",
            "A figure in parentheses belongs to a row that the specification holds at other corners only,",
            "and is shown for comparison but not judged."]
    table = note + ["", *rst_table(["Row", "Limit", *names], body)]
    (OUT / "table.rst").write_text("\n".join(table) + "\n")
    print("\n".join(table))

    if arguments.doc:
        text = DOC.read_text()
        block = "\n".join([BEGIN, "", *table, "", END])
        text, count = re.subn(rf"{re.escape(BEGIN)}.*?{re.escape(END)}", lambda _: block, text, flags=re.S)
        if count != 1:
            sys.exit("benches/crossings.py: doc/crossings.rst has no crossings table block")
        DOC.write_text(text)

    print()
    print("\n".join(misses) if misses else "no misses")
    if broken:
        print("\n".join(broken), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
