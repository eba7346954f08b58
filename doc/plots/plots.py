"""Datasheet plots from the spec folder of one `signoff run signoff/nowra.toml`."""
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

CORNERS = ["tt_1v80_27c", "ss_1v62_85c", "ss_1v62_m20c", "ff_1v98_m20c", "ff_1v62_85c"]
HERE = Path(__file__).resolve().parent


def fail(message):
    sys.exit(f"plots: {message}")


def columns(path):
    path = Path(path)
    if not path.is_file():
        fail(f"{path} does not exist")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            fail(f"{path}: not a number in: {line}")
    if len(rows) < 2:
        fail(f"{path}: too few rows")
    return list(zip(*rows))


def new_figure(height=3.2):
    return plt.subplots(figsize=(6, height), dpi=100)


def finish(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def ramp(spec, output):
    time, vdiff = columns(spec / "integrate" / "tt_1v80_27c" / "ramp_code6.dat")[:2]
    figure, axis = new_figure()
    axis.plot([t * 1e6 for t in time], vdiff)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V(outp, outn) (V)")
    axis.set_title("nowra_ctrl releases reset into +100 mV, code 6, tt_1v80_27c")
    axis.grid(True, alpha=0.3)
    finish(figure, output)


def loop(spec, scratch, output):
    folder = spec / "loop_dm" / "tt_1v80_27c"
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for case, label in [("code0", "code 0"), ("code15", "code 15"), ("reset", "reset closed")]:
        curve = scratch / f"loop_{case}.txt"
        result = subprocess.run(["tclsh", str(HERE / "loop_curve.tcl"), str(folder), "dm", case, str(curve)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            fail(f"loop_curve.tcl on {folder} {case}: {result.stderr.strip()}")
        frequency, magnitude, phase = columns(curve)
        top.semilogx(frequency, magnitude, label=label)
        bottom.semilogx(frequency, phase, label=label)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    top.set_title("Differential loop gain, tt_1v80_27c")
    top.legend()
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    finish(figure, output)


def supply(spec, output):
    runs = sorted((spec / "supply").glob("tt_1v80_27c_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not runs:
        fail(f"no tt_1v80_27c samples in {spec / 'supply'}")
    figure, axis = new_figure()
    for run in runs:
        frequency, rejection = columns(run / "psrr_curve.dat")[:2]
        axis.semilogx(frequency, rejection, color="tab:blue", alpha=0.4, linewidth=0.9)
    axis.plot([20e3], [50], marker="v", color="tab:red", label="limit at 20 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(f"Supply rejection, tt_1v80_27c, {len(runs)} mismatch samples")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    finish(figure, output)


def noise(spec, output):
    figure, axis = new_figure()
    for corner in CORNERS:
        frequency, density = columns(spec / "noise" / corner / "noise_density.dat")[:2]
        axis.loglog(frequency, [d * 1e9 for d in density], label=corner)
    axis.plot([10e3], [40], marker="v", color="tab:red", linestyle="none", label="limit at 10 kHz")
    axis.set_yticks([20, 50, 100, 200, 500, 1000])
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("Input-referred differential noise, code 6")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", alpha=0.3)
    finish(figure, output)


def trim_result(log):
    if not log.is_file():
        fail(f"{log} does not exist")
    text = log.read_text()
    trial = re.search(r"^trial at code 6: tau ([0-9.]+) ns$", text, re.M)
    code = re.search(r"^code = ([0-9]+)$", text, re.M)
    tau = re.search(r"^tau_ns = ([0-9.]+)$", text, re.M)
    if not (trial and code and tau):
        fail(f"{log}: no trial, code or tau_ns line")
    return float(trial.group(1)), int(code.group(1)), float(tau.group(1))


def trim(spec, output):
    figure, axis = new_figure(3.4)
    positions = range(len(CORNERS))
    results = [trim_result(spec / "trim" / corner / "command.log") for corner in CORNERS]
    axis.scatter(positions, [r[0] for r in results], marker="x", color="tab:grey", label="code 6, untrimmed")
    axis.scatter(positions, [r[2] for r in results], color="tab:blue", label="after trim")
    for position, (_, code, tau) in zip(positions, results):
        axis.annotate(f"code {code}", (position, tau), textcoords="offset points", xytext=(6, -12), fontsize=8)
    axis.axhspan(240, 260, color="tab:green", alpha=0.1)
    axis.set_xticks(list(positions), CORNERS, fontsize=7)
    axis.set_ylabel("tau (ns)")
    axis.set_title("Trim codes per corner")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    finish(figure, output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py SPEC_FOLDER SCRATCH_FOLDER OUTPUT_FOLDER")
    spec, scratch, outdir = (Path(argument) for argument in sys.argv[1:])
    if not spec.is_dir():
        fail(f"{spec} is not a folder; run signoff run signoff/nowra.toml first")
    scratch.mkdir(parents=True, exist_ok=True)
    ramp(spec, outdir / "ramp_tt.png")
    loop(spec, scratch, outdir / "loop_dm_tt.png")
    supply(spec, outdir / "psrr_tt.png")
    noise(spec, outdir / "noise_corners.png")
    trim(spec, outdir / "trim_corners.png")
