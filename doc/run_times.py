"""Run times of a sign-off run's benches"""

import os
import sys

USAGE = "usage: python3 doc/run_times.py build/signoff/mx2_stage [build/signoff/OTHER ...]"


def run_times(folder):
    """Seconds of every run under folder/spec, by bench and run name"""

    # Time a run from the writing of its deck to the last write of its log. Each run is one ngspice
    # process with one thread, so with a core free for every run this is its core-seconds.
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        sys.exit(f"run_times: {spec} is no folder of a sign-off run")
    times = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            deck = os.path.join(path, run, "run.sp")
            log = os.path.join(path, run, "run.log")
            if not (os.path.isfile(deck) and os.path.isfile(log)):
                sys.exit(f"run_times: {os.path.join(path, run)} lacks its deck or its log")
            times.setdefault(bench, {})[run] = os.path.getmtime(log) - os.path.getmtime(deck)
    if not times:
        sys.exit(f"run_times: {spec} holds no run")
    return times


def main():
    if len(sys.argv) < 2:
        sys.exit(USAGE)
    tables = [run_times(folder) for folder in sys.argv[1:]]
    benches = sorted(set().union(*tables))

    # Print each bench's corners and its total, one column per folder
    print("bench,run," + ",".join(sys.argv[1:]))
    for bench in benches:
        runs = sorted(set().union(*(t.get(bench, {}) for t in tables)))
        corners = [r for r in runs if "_sample_" not in r]
        for run in corners:
            cells = [f"{t[bench][run]:.0f}" if run in t.get(bench, {}) else "" for t in tables]
            print(f"{bench},{run}," + ",".join(cells))
        samples = [r for r in runs if "_sample_" in r]
        if samples:
            cells = [f"{sum(v for r, v in t.get(bench, {}).items() if '_sample_' in r):.0f}" for t in tables]
            print(f"{bench},{len(samples)} samples," + ",".join(cells))
        cells = [f"{sum(t.get(bench, {}).values()):.0f}" for t in tables]
        print(f"{bench},total," + ",".join(cells))


if __name__ == "__main__":
    main()
