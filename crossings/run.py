#!/usr/bin/env python3
"""Runs every bench at the crossing corners, then writes the record (make crossings)."""

import json
import subprocess
import sys
import time

import record


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=record.ROOT, capture_output=True,
                          text=True, check=True).stdout


def main():
    try:
        config = record.load_config(record.CONFIG)
    except record.RecordError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    benches = [bench["name"] for bench in config["benches"]]
    corners = [corner["name"] for corner in config["own_corners"]]
    if not benches or not corners:
        print(f"run.py: {record.CONFIG} gives {len(benches)} benches and {len(corners)} corners",
              file=sys.stderr)
        return 1

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = sorted({line[3:].split("/")[0] + ("/" if "/" in line[3:] else "")
                      for line in git("status", "--porcelain", "--untracked-files=no").splitlines()})

    # Two simulations at a time, and no mismatch samples.
    command = ["signoff", "sim", record.CONFIG, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", "2", "--out", str(record.RUN / "run")]
    record.RUN.mkdir(parents=True, exist_ok=True)
    log = record.RUN / "sim.log"
    print(" ".join(command), flush=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=record.ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            sys.stdout.write(line)
            handle.write(line)
        status = process.wait()
    seconds = time.monotonic() - start

    # A missed row is what the record is for; a run with no values is not.
    values = record.RUN / "run" / "spec" / "values.csv"
    if not values.is_file():
        print(f"run.py: signoff sim exited with {status} and wrote no {values}", file=sys.stderr)
        return 1
    info = {"commit": commit, "changed": changed, "seconds": seconds, "status": status,
            "benches": benches, "corners": corners, "command": " ".join(command)}
    (record.RUN / "run.json").write_text(json.dumps(info, indent=1) + "\n")
    return record.main()


if __name__ == "__main__":
    sys.exit(main())
