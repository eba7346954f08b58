"""Datasheet plots from the tt runs that `make plots` makes."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def columns(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            sys.exit(f"plots: {path}: not a number in: {line}")
    if len(rows) < 2:
        sys.exit(f"plots: {path}: too few rows")
    return list(zip(*rows))


def ramp(data, output):
    time, vdiff = columns(data)[:2]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot([t * 1e6 for t in time], vdiff)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V(outp, outn) (V)")
    axis.set_title("Reset release into +100 mV, code 6, tt_1v80_27c (op-amp extracted)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def loop(curves, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for label, path in curves:
        frequency, magnitude, phase = columns(path)
        top.semilogx(frequency, magnitude, label=label)
        bottom.semilogx(frequency, phase, label=label)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    top.set_title("Differential loop gain, tt_1v80_27c (op-amp extracted)")
    top.legend()
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit("usage: plots.py RAMP CODE0 CODE15 RESET OUTDIR")
    ramp_data, code0, code15, reset, outdir = sys.argv[1:]
    ramp(ramp_data, Path(outdir) / "ramp_tt.png")
    loop([("code 0", code0), ("code 15", code15), ("reset closed", reset)], Path(outdir) / "loop_dm_tt.png")
