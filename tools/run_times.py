"""Run times of a signoff run, from its run folders (.ci/run prints them;
the README's per-bench table is made from them).

signoff leaves one folder a run under build/signoff/CONFIG/: a deck bench's
run.sp (written first) and run.log (written last), a command bench's
command.log.cmd and command.log. A run's time is the span of its files'
modification times, from the first file written to the last; a folder is
a run when it holds run.log or command.log. Runs are grouped by the path
between the configuration's folder and the run's own folder (for example
spec/dco, or a fault's folder and its bench), and the tool prints, for each
group, the number of runs, the shortest and longest run and their sum, then
the sum over all runs ("summed_run_s"). It is wall time a run; with one
ngspice thread a run, it is that run's simulation time, and on an idle
machine its processor time.

    python3 tools/run_times.py build/signoff/banlo [more folders]

A folder that holds no run at all fails (exit 1): a time of zero is never
printed for a run that could not be found.
"""
import os
import sys

RUN_MARKERS = ("run.log", "command.log")


def run_span(folder):
    """Seconds from the first to the last file written in a run folder
    (its files and those of its subfolders)."""
    times = []
    for dirpath, _, files in os.walk(folder):
        for f in files:
            times.append(os.stat(os.path.join(dirpath, f)).st_mtime)
    if not times:
        raise ValueError("%s: no files" % folder)
    return max(times) - min(times)


def find_runs(top):
    """{group: [seconds, ...]} of the run folders under top."""
    if not os.path.isdir(top):
        raise ValueError("%s: no such folder" % top)
    groups = {}
    for dirpath, dirs, files in os.walk(top):
        if any(m in files for m in RUN_MARKERS):
            rel = os.path.relpath(os.path.dirname(dirpath), top)
            groups.setdefault(rel, []).append(run_span(dirpath))
            dirs[:] = []          # a run's own subfolders are part of it
    if not groups:
        raise ValueError("%s: no run folder (run.log or command.log)" % top)
    return groups


def table(groups):
    """Lines 'group runs min max sum' sorted by the sum, largest first, and
    the total."""
    lines = ["group runs min_s max_s sum_s"]
    total = 0.0
    for g, ts in sorted(groups.items(), key=lambda kv: -sum(kv[1])):
        lines.append("%s %d %.0f %.0f %.0f" % (g, len(ts), min(ts), max(ts), sum(ts)))
        total += sum(ts)
    lines.append("summed_run_s = %.0f" % total)
    return lines, total


def main(argv):
    if len(argv) < 2:
        print("usage: run_times.py FOLDER [FOLDER ...]", file=sys.stderr)
        return 2
    grand = 0.0
    try:
        for top in argv[1:]:
            lines, total = table(find_runs(top))
            print("# run times under %s" % top)
            print("\n".join(lines))
            grand += total
    except (ValueError, OSError) as e:
        print("run_times: %s" % e, file=sys.stderr)
        return 1
    print("summed_run_all_s = %.0f" % grand)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
