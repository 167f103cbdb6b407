#!/usr/bin/env python3
# ==============================================================================
# standin.py    Own judgement of rows that signoff could not reach
# ==============================================================================
# signoff 1.6c reads every out_of_reach entry as a file to open. The locked
# drift row lists its attempts as text, so the spec check stops with an
# OSError at that row, and every row after it is measured and written to
# values.csv but never judged. The faults check then refuses to compare.
# This check judges only what signoff left unjudged, from signoff's own
# values.csv and report.json, and fails on anything it can't read.

import csv
import json
import sys
import tomllib
from pathlib import Path

CRASH = "signoff itself failed"
NO_CLEAN_RUN = "does not run without the fault either"


class StandInError(Exception):
    pass


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise StandInError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise StandInError(f"{path}: {error}") from None


def load_report(out):
    path = Path(out) / "report.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise StandInError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise StandInError(f"{path}: {error}") from None


def check_items(report, name):
    try:
        return report["checks"][name]["items"]
    except (KeyError, TypeError):
        raise StandInError(f"report.json has no {name} check") from None


def pending_keys(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise StandInError(f"{path} is missing") from None
    return {line.split()[0] for line in lines if line.strip()}


def read_values(path):
    """{row: [(where, value)]} from signoff's values.csv."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except FileNotFoundError:
        raise StandInError(f"{path} is missing") from None
    values = {}
    for number, row in enumerate(rows, 2):
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise StandInError(f"{path} line {number}: no number in {row!r}") from None
        if value != value:
            raise StandInError(f"{path} line {number}: the value is not a number")
        values.setdefault(row["row"], []).append((row["where"], value))
    return values


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def expected_count(row, corners):
    """Values that signoff writes for a row: one a corner and point of at."""
    if row.get("samples"):
        return 1
    count = len(row.get("corners", corners))
    for setting in row.get("at", {}).values():
        count *= len(setting) if isinstance(setting, list) else 1
    return count


def judge_row(row, found, corners):
    """(met, text) of one binding row over the values signoff wrote for it."""
    want = expected_count(row, corners)
    if len(found) != want:
        return False, f"{len(found)} values, {want} expected"
    low, high = row.get("min"), row.get("max")
    outside = [(where, value) for where, value in found
               if (low is not None and value < low) or (high is not None and value > high)]
    text = spread(found)
    if outside:
        where, value = outside[0]
        return False, f"{text}, {len(outside)} outside; {value:.5g} at {where}"
    return True, text


def unjudged_rows(rows, judged, pending, name):
    for row in rows:
        if row["name"] in judged:
            continue
        if row.get("stretch"):
            yield row, "stretch"
        elif f"{name}:spec:{row['name']}" in pending:
            yield row, "pending"
        else:
            yield row, "judge"


def spread(found):
    numbers = [value for _, value in found]
    return f"{len(found)} values" + (f" from {min(numbers):.5g} to {max(numbers):.5g}" if numbers else "")


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def judge_fault(fault, out, clean_met):
    """(caught, text) of a fault whose clean run signoff could not compare."""
    target, _, item = fault.get("fails", "").partition(":")
    if target != "spec" or not item:
        raise StandInError(f"fault {fault.get('name')}: fails = {fault.get('fails')!r} is not a spec row")
    if not clean_met.get(item):
        return False, f"{item} is not met without the fault, so it can catch nothing"
    items = check_items(load_report(Path(out) / "faults" / fault["name"] / "run"), "spec")
    status = {entry["name"]: entry["status"] for entry in items}
    if item not in status:
        raise StandInError(f"fault {fault['name']}: the faulted run has no item {item}")
    if status[item] != "fail":
        return False, f"{item} is {status[item]} with the fault"
    text = next(entry["text"] for entry in items if entry["name"] == item)
    return True, f"caught by spec:{item}: {text}"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def stand_in(config_path, out, pending_path, root="."):
    """(misses, lines) for the rows and faults that signoff left unjudged.

    Paths in the configuration count from the project's root, as in signoff.
    """
    config = load_toml(config_path)
    limits = load_toml(Path(root) / config["include"]) if "include" in config else {}
    name = config.get("name", Path(config_path).stem)
    corners = [corner["name"] for corner in limits.get("corner", []) + config.get("corner", [])]
    rows = limits.get("spec", []) + config.get("spec", [])
    report = load_report(out)
    pending = pending_keys(pending_path)
    lines, failed = [], 0

    spec_items = check_items(report, "spec")
    crashed = any(entry["name"] == "run" and CRASH in entry.get("text", "") for entry in spec_items)
    clean_met = {entry["name"]: entry["status"] == "pass" for entry in spec_items}
    if crashed:
        values = read_values(Path(out) / "spec" / "values.csv")
        judged = {entry["name"] for entry in spec_items}
        for row, action in unjudged_rows(rows, judged, pending, name):
            if action != "judge":
                note = "on signoff/pending" if action == "pending" else "stretch, gates nothing"
                lines.append(f"{action:<8} {row['name']}: {note}, {spread(values.get(row['name'], []))}")
                continue
            met, text = judge_row(row, values.get(row["name"], []), corners)
            clean_met[row["name"]] = met
            failed += not met
            lines.append(f"{'met' if met else 'MISSED':<8} {row['name']}: {text}")
    else:
        lines.append("signoff judged every row of the spec check")

    fault_items = {entry["name"]: entry for entry in check_items(report, "faults")} if "faults" in report.get("checks", {}) else {}
    for fault in config.get("fault", []):
        entry = fault_items.get(fault["name"])
        if entry is None:
            raise StandInError(f"report.json has no faults item {fault['name']}")
        if NO_CLEAN_RUN not in entry.get("text", ""):
            lines.append(f"signoff judged fault {fault['name']}: {entry['status']}")
            continue
        caught, text = judge_fault(fault, out, clean_met)
        failed += not caught
        lines.append(f"{'caught' if caught else 'MISSED':<8} fault {fault['name']}: {text}")
    return failed, lines


def main(argv):
    if len(argv) != 4:
        print("usage: standin.py CONFIG OUT_FOLDER PENDING", file=sys.stderr)
        return 2
    try:
        failed, lines = stand_in(*argv[1:])
    except StandInError as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"standin: {line}" for line in lines))
    print(f"standin: {'FAIL' if failed else 'PASS'}, {failed} missed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
