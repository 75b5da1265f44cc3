# Crossings report writer

import argparse
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ALL_BLOCKS = ["osc", "div2", "mmd", "pfd", "pump", "vtmon"]
CELLS = {
    "osc": "vco_core, vco_tail and ampdet (with div2 as their load)",
    "div2": "div2 and obuf",
    "mmd": "mmd23_cml, cml2cmos, cmos2cml, mmd23_cmos, mmd_ext and fcnt",
    "pfd": "pfd",
    "pump": "cpsw, cpbias and lf",
    "vtmon": "vtmon",
}
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*)$")
CORNER_LINE = re.compile(
    r"^\s*([a-z_]+)\) mos=(\w+); res=(\w+); cap=(\w+); hbt=(\w+); dio=\w+; "
    r"temp=(-?[0-9.]+); vdd=([0-9.]+); vcc=([0-9.]+) ;;")


def fail(message):
    print(f"crossings: error: {message}", file=sys.stderr)
    sys.exit(1)


def clean(text):
    return text.replace("|", "/").strip()


# read the rows of the sign-off configuration and its locked limits
def read_limits(root):
    rows = {}
    paths = [root / "signoff" / "nahir.toml"]
    seen = set()
    while paths:
        path = paths.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            fail(f"cannot read {path}: {error}")
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            paths.append(root / name)
        for spec in data.get("spec", []):
            if "figure" not in spec or ("min" not in spec and "max" not in spec):
                continue
            rows.setdefault(spec["figure"], []).append({
                "name": spec.get("name", spec["figure"]),
                "min": spec.get("min"),
                "max": spec.get("max"),
                "unit": spec.get("unit", ""),
                "stretch": bool(spec.get("stretch", False)),
                "corners": spec.get("corners"),
                "samples": spec.get("samples"),
            })
    return rows


# Flags and counts with which a bench says that its block works. They are not limits of the
# specification, but a block that stops working at a crossing must show as a failure.
def working_check(name):
    if name.endswith("_ok") or name == "amp_hi":
        return {"name": "the bench's own check", "min": 1, "max": None, "unit": "",
                "stretch": False, "corners": None, "samples": None}
    if name.endswith("count_errors") or name.endswith("error_counts"):
        return {"name": "the bench's own check", "min": None, "max": 0, "unit": "",
                "stretch": False, "corners": None, "samples": None}
    return None


def describe(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        text = f"{row['min']} to {row['max']}{unit}"
    elif row["min"] is not None:
        text = f"at least {row['min']}{unit}"
    else:
        text = f"at most {row['max']}{unit}"
    label = row["name"]
    if row["stretch"]:
        label += ", stretch"
    if row["samples"]:
        label += f", judged over {row['samples']} samples in the sign-off"
    return f"{text} ({label})"


def meets(row, value):
    if row["min"] is not None and value < row["min"]:
        return False
    if row["max"] is not None and value > row["max"]:
        return False
    return True


# read the crossings from the bench environment
def read_crossings(root, names):
    found = {}
    for line in (root / "benches" / "lib" / "env.sh").read_text().splitlines():
        match = CORNER_LINE.match(line)
        if match:
            found[match.group(1)] = match.groups()[1:]
    for name in names:
        if name not in found:
            fail(f"crossing {name} is not in benches/lib/env.sh")
    return {name: found[name] for name in names}


# read one bench run: exit code, minutes, figures and every line that did not parse
def read_run(folder):
    run = {"code": None, "minutes": None, "figures": {}, "order": [], "problems": [], "last": ""}
    status = folder / "status"
    if status.is_file():
        fields = status.read_text().split()
        if len(fields) == 2 and all(re.fullmatch(r"-?[0-9]+", field) for field in fields):
            run["code"] = int(fields[0])
            run["minutes"] = int(fields[1]) / 60
    if run["code"] is None:
        run["problems"].append("the bench did not finish")
    elif run["code"] != 0:
        run["problems"].append(f"the bench ended with exit code {run['code']}")
    progress = folder / "progress.log"
    if progress.is_file():
        lines = [line for line in progress.read_text(errors="replace").splitlines() if line.strip()]
        errors = [line for line in lines if "error" in line.lower()]
        run["last"] = clean((errors or lines or [""])[-1])
    output = folder / "figures.txt"
    text = output.read_text(errors="replace") if output.is_file() else ""
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            run["problems"].append(f"unparsed output line '{clean(line)}'")
            continue
        name, value = match.group(1), match.group(2).strip()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            run["problems"].append(f"{name} is '{clean(value)}', not a number")
            number = None
        if name not in run["figures"]:
            run["order"].append(name)
        run["figures"][name] = (value, number)
    if not run["figures"]:
        run["problems"].append("the bench printed no figure")
    return run


# write one block's section and count its failures
def block_section(block, crossings, runs, limits, command, stamp):
    failures = []
    figures = []
    for crossing in crossings:
        for name in runs[crossing]["order"]:
            if name not in figures:
                figures.append(name)
    for figure in limits:
        bench, _, name = figure.partition(".")
        if bench == block and name not in figures:
            figures.append(name)

    # judge every figure at every crossing
    table = []
    for name in figures:
        rows = list(limits.get(f"{block}.{name}", []))
        check = working_check(name)
        if check and not rows:
            rows = [check]
        cells = []
        for crossing in crossings:
            run = runs[crossing]
            applying = [row for row in rows if not row["corners"] or crossing in row["corners"]]
            if name not in run["figures"]:
                if applying:
                    cells.append("**missing**")
                    failures.append(f"{crossing}: {name} missing")
                elif run["problems"]:
                    cells.append("**bench failed**")
                else:
                    cells.append("not printed")
                continue
            value, number = run["figures"][name]
            if number is None:
                cells.append(f"**{clean(value)}, not a number**")
                continue
            missed = [row for row in applying if not meets(row, number)]
            binding = [row for row in missed if not row["stretch"]]
            if binding:
                cells.append(f"**{value}, fails**")
                for row in binding:
                    failures.append(f"{crossing}: {name} = {value} against {describe(row)}")
            elif missed:
                cells.append(f"{value}, stretch not met")
            else:
                cells.append(value)
        limit = "; ".join(describe(row) for row in rows) if rows else "no limit"
        table.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")

    # list the problems of each run
    for crossing in crossings:
        for problem in runs[crossing]["problems"]:
            detail = problem
            if problem.startswith("the bench") and runs[crossing]["last"]:
                detail += f" (its log ends: {runs[crossing]['last']})"
            failures.append(f"{crossing}: {detail}")

    lines = [f"## {block}", ""]
    lines.append(f"Cells {CELLS[block]}, bench benches/{block}/run.sh, written by `{command}` "
                 f"on commit {stamp}.")
    lines += ["", "| crossing | exit code | figures | minutes |", "|---|---|---|---|"]
    for crossing in crossings:
        run = runs[crossing]
        code = "**did not finish**" if run["code"] is None else (
            str(run["code"]) if run["code"] == 0 else f"**{run['code']}**")
        count = len(run["figures"])
        minutes = "" if run["minutes"] is None else f"{run['minutes']:.1f}"
        lines.append(f"| {crossing} | {code} | {count if count else '**none**'} | {minutes or '-'} |")
    lines += ["", "| figure | limit | " + " | ".join(crossings) + " |",
              "|---|---|" + "---|" * len(crossings)]
    lines += table
    lines.append("")
    if failures:
        lines.append(f"Failures ({len(failures)}):")
        lines.append("")
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("Failures: none.")
    lines.append("")
    return lines, len(failures)


def header(crossings):
    lines = [
        "# Block benches at the crossings",
        "",
        "This file is generated by `make crossings` (benches/crossings/run.sh). A run of some",
        "blocks, for example `make crossings BLOCKS=\"pfd pump\"`, rewrites their sections and keeps",
        "the others. Do not edit it by hand.",
        "",
        "Each block's bench runs once at each crossing of the specification's ranges, outside CI.",
        "A figure stands beside its limit where signoff/nahir.toml or its locked limits have a row",
        "for it. Flags ending in _ok, amp_hi and the miscount figures are the benches' own checks",
        "that the block works, and are held to 1 and 0. A figure in bold fails, and a bench that",
        "stops, prints no figure or prints a line that does not parse is a failure too.",
        "",
        "| crossing | MOS | res | cap | hbt | temperature (C) | vdd (V) | vcc (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, (mos, res, cap, hbt, temp, vdd, vcc) in crossings.items():
        lines.append(f"| {name} | {mos} | {res} | {cap} | {hbt} | {temp} | {vdd} | {vcc} |")
    lines.append("")
    return lines


# keep the sections of the blocks that this run leaves alone
def old_sections(report):
    sections = {}
    if not report.is_file():
        return sections
    current = None
    for line in report.read_text().splitlines():
        if line.startswith("## "):
            current = line[3:].strip()
            sections[current] = []
        if current is not None:
            sections[current].append(line)
    for name, lines in sections.items():
        while lines and not lines[-1].strip():
            lines.pop()
        lines.append("")
    return sections


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", type=Path, required=True)
    parser.add_argument("--results", type=Path, required=True)
    parser.add_argument("--report", type=Path, required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--crossings", nargs="+", required=True)
    parser.add_argument("--blocks", nargs="+", required=True)
    options = parser.parse_args()

    limits = read_limits(options.root)
    crossings = read_crossings(options.root, options.crossings)
    stamp = subprocess.run(["git", "-C", str(options.root), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "-C", str(options.root), "status", "--porcelain", "--",
                              "blocks", "benches", "models"], capture_output=True, text=True).stdout
    if changed.strip():
        stamp += " with uncommitted changes in blocks/, benches/ or models/"
    stamp += datetime.datetime.now(datetime.timezone.utc).strftime(", %Y-%m-%d %H:%M UTC")

    # write the chosen blocks afresh and keep the rest
    sections = old_sections(options.report)
    total = 0
    for block in options.blocks:
        runs = {crossing: read_run(options.results / block / crossing) for crossing in crossings}
        lines, failures = block_section(block, list(crossings), runs, limits, options.command, stamp)
        sections[block] = lines
        total += failures
        print(f"crossings: {block} has {failures} failures", file=sys.stderr)
    lines = header(crossings)
    for block in ALL_BLOCKS:
        lines += sections.get(block, [f"## {block}", "", f"Cells {CELLS[block]}. Not run yet.", ""])
    options.report.parent.mkdir(parents=True, exist_ok=True)
    options.report.write_text("\n".join(lines).rstrip() + "\n")
    print(f"crossings: wrote {options.report}", file=sys.stderr)
    print(f"failures = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
