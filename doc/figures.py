#!/usr/bin/env python3
# ==============================================================================
# figures.py   datasheet curves and their tables from the runs
# ==============================================================================
"""Writes the datasheet's curves into doc/figures/ from the records in runs/.

    python3 doc/figures.py wake-table WAVEFORM --vdd 1.2 --t-en 25e-6 --lock-column lock --out-column out --source TEXT --out runs/wake_tt_duty.csv
    python3 doc/figures.py trim-table RUN_FOLDER --vdd 1.2 --source TEXT --out runs/trim_tt_duty.csv
    python3 doc/figures.py tone-points SPEC_TONE_FOLDER --view schematic --source TEXT --out runs/tone_points.csv
    python3 doc/figures.py offset-table SPEC_STATIC_FOLDER --source TEXT --out runs/offset_tt_duty.csv
    python3 doc/figures.py plots

The first four turn a bench's output into a small
table in runs/; plots reads only runs/.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.duty import per_period_duty, static_duty  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402

RUNS = ROOT / "runs"
FIGURES = ROOT / "doc" / "figures"
WIDTH, HEIGHT, DPI = 5.0, 3.0, 100
READY_US = 893.5


class FigureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Tables in runs/, each with its generator in its header
# ------------------------------------------------------------------------------

def write_table(path, header, rows, source):
    path = Path(path)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {path.name}   written by doc/figures.py from {source}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise FigureError(f"{path}: no rows")
    return rows


def wake_table(args):
    table = read_table(args.waveform, [args.lock_column, "q1", "q2", args.out_column])
    periods = per_period_duty(table, args.vdd, args.lock_column, "q1", "q2", args.out_column)
    locked = periods.locked
    rows = [(f"{(start - args.t_en) * 1e6:.3f}", f"{duty:.3f}", int(ok))
            for start, stop, duty, ok in zip(periods.start, periods.stop, periods.duty, locked)
            if args.until is None or stop <= args.until]
    write_table(args.out, ["from_en_us", "duty_pct", "locked"], rows, args.source)


def simulator_stop(folder):
    """The "timestep too small" line of a code's ngspice log, or None."""
    log = folder / "run.log"
    if not log.is_file():
        raise FigureError(f"{folder}: no run.log")
    found = re.search(r"Timestep too small; time = ([-+.\deE]+)", log.read_text(errors="replace"))
    return float(found.group(1)) if found else None


def trim_table(args):
    rows = []
    stopped = []
    for folder in sorted(Path(args.run).glob("code*"), key=lambda path: int(path.name[4:])):
        stop = simulator_stop(folder)
        if stop is not None:
            # a run cut short by the simulator holds only its acquisition, so it is left out
            stopped.append(f"code {folder.name[4:]} stopped at {stop * 1e6:.1f} us")
            continue
        table = read_table(folder / "static.txt", ["lock", "q1", "q2", "v(out)"])
        periods = per_period_duty(table, args.vdd, "lock", "q1", "q2", "v(out)")
        result = static_duty(periods, args.periods, drift_limit=None)
        if not result.lock:
            raise FigureError(f"{folder}: not locked: {result.lock.reason}")
        rows.append((folder.name[4:], f"{result.duty_pct:.3f}", f"{result.drift_pts:.4f}"))
    if not rows and not stopped:
        raise FigureError(f"{args.run}: no codeN folders")
    source = args.source
    if stopped:
        source += "; left out, simulator stop (timestep too small): " + ", ".join(stopped)
    write_table(args.out, ["code", "duty_pct", "drift_pts_per_period"], rows, source)


def offset_table(args):
    rows = []
    folders = sorted(Path(args.run).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    for folder in folders:
        post = folder / "post.log"
        if not post.is_file():
            raise FigureError(f"{folder}: no post.log")
        found = dict(re.findall(r"^(duty_pct|drift_pts|locked)\s*=\s*([-+.\deE]+)\s*$", post.read_text(), re.M))
        if "drift_pts" not in found:
            raise FigureError(f"{folder}: post.log printed no drift_pts")
        # an unsettled sample has no duty_pct, and its cell stays empty
        rows.append((folder.name.rsplit("_", 1)[1], found.get("duty_pct", ""), found["drift_pts"],
                     found.get("locked", "")))
    if not rows:
        raise FigureError(f"{args.run}: no sample folders")
    values = [float(row[1]) for row in rows if row[1]]
    source = args.source
    if len(values) > 1:
        source += (f"; {len(values)} of {len(rows)} samples settled, mean {np.mean(values):.2f} %, "
                   f"sigma {np.std(values, ddof=1):.2f} points")
    write_table(args.out, ["sample", "duty_pct", "drift_pts", "locked"], rows, source)


def tone_points(args):
    rows = []
    for folder in sorted(Path(args.tone).iterdir()):
        post = folder / "post.log"
        if not post.is_file():
            continue
        found = re.findall(r"^mod_2500_pts\s*=\s*([-+.\deE]+)\s*$", post.read_text(), re.M)
        if len(found) == 1:
            rows.append((folder.name, found[0], args.view))
    if not rows:
        raise FigureError(f"{args.tone}: no corner printed mod_2500_pts")
    write_table(args.out, ["corner", "mod_2500_pts", "view"], rows, args.source)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axis = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axis.grid(True, which="both", alpha=0.3)
    return plt, fig, axis


def save(plt, fig, name, note):
    fig.text(0.01, 0.01, note, fontsize=6, alpha=0.7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    FIGURES.mkdir(parents=True, exist_ok=True)
    fig.savefig(FIGURES / name)
    plt.close(fig)


def response_plot():
    plt, fig, axis = figure()
    for corner, style in (("tt", "-"), ("slow", "--"), ("fast", ":")):
        model = read_rows(RUNS / f"model_response_{corner}.csv")
        frequency = np.array([float(row["frequency_hz"]) for row in model])
        modulation = np.array([float(row["mod_pts"]) for row in model])
        axis.loglog(frequency, modulation, style, label=f"model, {corner}")
    axis.axvline(16384, color="grey", lw=0.8, ls=":")
    points = read_rows(RUNS / "tone_points.csv")
    for row in points:
        axis.plot(2500, float(row["mod_2500_pts"]), "o",
                  label=f"transistors, {row['corner']} ({row['view']})")
    axis.set_xlabel("input frequency (Hz), 20 mV peak")
    axis.set_ylabel("duty modulation (points)")
    axis.legend(fontsize=7)
    save(plt, fig, "response.png",
         "model: runs/model_response_*.csv; transistors: runs/tone_points.csv")


def trim_plot():
    rows = read_rows(RUNS / "trim_tt_duty.csv")
    if len(rows) < 2:
        raise FigureError(f"runs/trim_tt_duty.csv holds {len(rows)} code(s); a curve needs two")
    codes = np.array([int(row["code"]) for row in rows])
    duty = np.array([float(row["duty_pct"]) for row in rows])
    order = np.argsort(codes)
    plt, fig, axis = figure()
    axis.plot(codes[order], duty[order], "o-")
    axis.axhline(50, color="grey", lw=0.8, ls=":")
    axis.set_xlabel("TRIM[3:0] code")
    axis.set_ylabel("static duty (%)")
    axis.set_xticks(range(0, 16))
    save(plt, fig, "trim.png", "schematic, extracted ilo_bp, tt, mean of the last 8 Q1 windows: runs/trim_tt_duty.csv")


def wake_plot():
    rows = read_rows(RUNS / "wake_tt_duty.csv")
    start = np.array([float(row["from_en_us"]) for row in rows])
    duty = np.array([float(row["duty_pct"]) for row in rows])
    locked = np.array([row["locked"] == "1" for row in rows])
    plt, fig, axis = figure()
    axis.plot(start[locked], duty[locked], "o", ms=4, label="locked lock periods")
    if np.any(~locked):
        axis.plot(start[~locked], duty[~locked], "x", ms=4, label="not locked")
    axis.axhline(50, color="grey", lw=0.8, ls=":")
    axis.set_xlabel("time from EN (us)")
    axis.set_ylabel("duty of each Q1 window (%)")
    axis.legend(fontsize=7)
    axis.axvline(READY_US, color="grey", lw=0.8, ls="--")
    save(plt, fig, "wake.png", "whole macro, schematic, extracted ilo_bp, tt: runs/wake_tt_duty.csv; dashed: READY")


def plots(args):
    failed = []
    for plot in (response_plot, trim_plot, wake_plot):
        try:
            plot()
            print(f"wrote {plot.__name__[:-5]}.png")
        except (FigureError, MeasureError, OSError, KeyError, ValueError) as error:
            failed.append(f"{plot.__name__[:-5]}: {error}")
    for line in failed:
        print(f"not written: {line}", file=sys.stderr)
    return 1 if failed else 0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/figures.py", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    wake = commands.add_parser("wake-table", help="per-period duty of a whole-macro waveform")
    wake.add_argument("waveform")
    wake.add_argument("--vdd", type=float, required=True)
    wake.add_argument("--t-en", type=float, required=True, help="time of the EN rise in the deck, s")
    wake.add_argument("--until", type=float, help="last time to keep, s (the first EN fall)")
    wake.add_argument("--lock-column", default="v(lock)")
    wake.add_argument("--out-column", default="v(out)")
    wake.add_argument("--source", required=True, help="the run that wrote the waveform")
    wake.add_argument("--out", required=True)

    trim = commands.add_parser("trim-table", help="duty at each code of a trim run, settled or not")
    trim.add_argument("run", help="the trim bench's run folder, holding codeN/static.txt")
    trim.add_argument("--vdd", type=float, required=True)
    trim.add_argument("--periods", type=int, default=8)
    trim.add_argument("--source", required=True, help="the run that wrote the folders")
    trim.add_argument("--out", required=True)

    offset = commands.add_parser("offset-table", help="static duty of each mismatch sample, settled or not")
    offset.add_argument("run", help="signoff's spec/static folder, holding one folder a sample")
    offset.add_argument("--source", required=True, help="the run that wrote the folders")
    offset.add_argument("--out", required=True)

    points = commands.add_parser("tone-points", help="mod_2500_pts of each corner of a tone bench run")
    points.add_argument("tone", help="signoff's spec/tone folder, one folder a corner")
    points.add_argument("--view", required=True, help="schematic or extracted")
    points.add_argument("--source", required=True, help="the signoff run that wrote the values")
    points.add_argument("--out", required=True)

    commands.add_parser("plots", help="every curve, from runs/")

    args = parser.parse_args(argv)
    try:
        if args.command == "wake-table":
            wake_table(args)
        elif args.command == "trim-table":
            trim_table(args)
        elif args.command == "offset-table":
            offset_table(args)
        elif args.command == "tone-points":
            tone_points(args)
        else:
            return plots(args)
    except (FigureError, MeasureError, OSError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
