#!/usr/bin/env python3
"""Read the OpenROAD flow's reports for banlo_selftest and print its figures.

    flow.violations = N   detailed-route DRC violations (5_route_drc.rpt, as
                          counted in the route log), antenna pin violations
                          after the last repair (route log, ANT-0001), and
                          nets left unrouted (slack reports, from 6_final.odb)
    flow.slack_ns = X     worst setup or hold slack over the corner reports

Every input must be present and read in full: a missing file, a missing
count, counts that disagree or a slack that is not a finite time raise
ReportError, and the command exits 1 without printing a figure.
"""
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
# A slack this large means no path was timed (OpenSTA's 1e30 stand-in).
MAX_SLACK_NS = 1.0e3

DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ANT_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.?\s*$")
ANT_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)


class ReportError(Exception):
    """A report is missing, incomplete or inconsistent."""


def _read(path):
    p = Path(path)
    if not p.is_file():
        raise ReportError(f"{path}: report missing")
    return p.read_text(errors="replace")


def _last_count(text, pattern, what, path):
    counts = [int(m.group(1)) for m in
              (pattern.search(line) for line in text.splitlines()) if m]
    if not counts:
        raise ReportError(f"{path}: no {what} count")
    return counts[-1]


def drc_violations(drc_rpt, route_log):
    """Detailed-route DRC violations: the report's entries, which must agree
    with the router's own last count in the route log."""
    text = _read(drc_rpt)
    entries = sum(1 for line in text.splitlines() if DRC_ENTRY.match(line))
    if text.strip() and entries == 0:
        raise ReportError(f"{drc_rpt}: text but no 'violation type' entry")
    logged = _last_count(_read(route_log), DRT_COUNT, "detailed-route violation", route_log)
    if entries != logged:
        raise ReportError(f"{drc_rpt}: {entries} entries, route log says {logged}")
    return entries


def antenna_violations(antenna_rpt, route_log):
    """Antenna pin violations left after the last repair: the last checker
    counts in the route log, whose report file must exist."""
    _read(antenna_rpt)
    log = _read(route_log)
    pins = _last_count(log, ANT_PINS, "antenna pin violation", route_log)
    nets = _last_count(log, ANT_NETS, "antenna net violation", route_log)
    if (pins == 0) != (nets == 0):
        raise ReportError(f"{route_log}: {nets} antenna nets but {pins} pins")
    return pins


def _number(value, key, path):
    try:
        x = float(value)
    except ValueError:
        raise ReportError(f"{path}: {key} is not a number: {value!r}") from None
    if not math.isfinite(x):
        raise ReportError(f"{path}: {key} is not finite")
    return x


def read_corner(path):
    """One corner's report from flow/slack.tcl as a dict."""
    fields = {}
    for line in _read(path).splitlines():
        parts = line.split()
        if len(parts) != 2:
            continue
        if parts[0] in fields:
            raise ReportError(f"{path}: {parts[0]} given twice")
        fields[parts[0]] = parts[1]
    for key in ("corner", "setup_slack_ns", "hold_slack_ns", "unrouted_nets"):
        if key not in fields:
            raise ReportError(f"{path}: no {key}")
    out = {"corner": fields["corner"], "path": str(path)}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        x = _number(fields[key], key, path)
        if abs(x) >= MAX_SLACK_NS:
            raise ReportError(f"{path}: {key} {x:g}: no path timed")
        out[key] = x
    if not fields["unrouted_nets"].isdigit():
        raise ReportError(f"{path}: unrouted_nets is not a count")
    out["unrouted_nets"] = int(fields["unrouted_nets"])
    return out


def worst_slack(corner_reports):
    """Worst setup or hold slack over the slow and fast corners, each given once."""
    seen = [c["corner"] for c in corner_reports]
    if sorted(seen) != sorted(CORNERS):
        raise ReportError(f"corners {seen}, expected each of {list(CORNERS)} once")
    return min(min(c["setup_slack_ns"], c["hold_slack_ns"]) for c in corner_reports)


def unrouted_nets(corner_reports):
    counts = {c["unrouted_nets"] for c in corner_reports}
    if len(counts) != 1:
        raise ReportError(f"unrouted-net counts differ between corners: {sorted(counts)}")
    return counts.pop()


def figures(drc_rpt, route_log, antenna_rpt, slack_rpts):
    corners = [read_corner(p) for p in slack_rpts]
    drc = drc_violations(drc_rpt, route_log)
    ant = antenna_violations(antenna_rpt, route_log)
    unrouted = unrouted_nets(corners)
    detail = [f"routing: {drc} DRC, {ant} antenna, {unrouted} unrouted"]
    for c in corners:
        detail.append(f"{c['corner']}: setup {c['setup_slack_ns']:.4f} ns, "
                      f"hold {c['hold_slack_ns']:.4f} ns")
    return {"violations": drc + ant + unrouted,
            "slack_ns": worst_slack(corners)}, detail


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--drc", required=True, help="5_route_drc.rpt")
    ap.add_argument("--route-log", required=True, help="5_2_route.log")
    ap.add_argument("--antenna", required=True, help="drt_antennas.log")
    ap.add_argument("--slack", required=True, nargs="+", help="corner reports")
    args = ap.parse_args(argv)
    try:
        figs, detail = figures(args.drc, args.route_log, args.antenna, args.slack)
    except ReportError as e:
        print(f"flow_report: {e}", file=sys.stderr)
        return 1
    for line in detail:
        print(f"flow_report: {line}", file=sys.stderr)
    print(f"flow.violations = {figs['violations']}")
    print(f"flow.slack_ns = {figs['slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
