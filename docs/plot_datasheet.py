#!/usr/bin/env python3
"""Draw the datasheet's curves from recorded runs.

    plot_datasheet.py settle RUN_FOLDER OUT.png      settle_wave.txt of benches/settle.sp
    plot_datasheet.py wake WAKE_SWEEP.md OUT.png     the table of docs/wake_sweep.md
    plot_datasheet.py offset OUT.png RUN_FOLDER...   vos_out_mv (margin_mm) or vout_mv (offset) of each sample
    plot_datasheet.py gain OUT.png VALUES.csv...     gain_cm and gain_swing rows of runs with an 'at temp' key
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def fail(message: str) -> int:
    print(f"plot_datasheet: {message}", file=sys.stderr)
    return 1


def numbers(path: Path, columns: int) -> list[list[float]]:
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) != columns:
            continue
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            continue
    return rows


# SETTLING OF THE FULL STEP
def settle(run: Path, out: Path) -> int:
    wave = run / "settle_wave.txt"
    if not wave.is_file():
        return fail(f"no {wave}")
    rows = numbers(wave, 3)
    if not rows:
        return fail(f"{wave} holds no data")
    final = min(rows, key=lambda r: abs(r[0] - 700e-9))[1]  # where benches/settle.sp reads it
    start = 551e-9
    window = [r for r in rows if start - 5e-9 <= r[0] <= start + 60e-9]
    t = [(r[0] - start) * 1e9 for r in window]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    top.plot(t, [r[1] for r in window], lw=1.0)
    top.set_ylabel("VOUTP - VOUTN (V)")
    top.grid(alpha=0.3)
    error = [max(abs(r[1] - final), 1e-6) for r in window]
    bottom.semilogy(t, error, lw=1.0)
    bottom.axhline(1e-3 * abs(final), color="r", lw=0.8, ls="--", label="0.1 % band")
    bottom.axvline(40, color="k", lw=0.8, ls=":", label="40 ns limit")
    bottom.set_ylabel("|error| (V)")
    bottom.set_xlabel("time from PHI2 rising (ns)")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    return 0


# WAKE-UP AGAINST RELEASE OFFSET
def wake(table: Path, out: Path) -> int:
    lines = [l for l in table.read_text().splitlines() if re.match(r"\|\s*[0-9.]+\s*\|", l)]
    header = next((l for l in table.read_text().splitlines() if l.startswith("| Offset")), None)
    if not lines or header is None:
        return fail(f"{table} holds no offset table")
    corners = [c.strip() for c in header.strip("|").split("|")[2:]]
    offsets, curves = [], {c: [] for c in corners}
    for line in lines:
        cells = [c.strip().strip("*") for c in line.strip("|").split("|")]
        offsets.append(float(cells[0]))
        for corner, cell in zip(corners, cells[2:]):
            curves[corner].append(float(cell))
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    for corner, values in curves.items():
        ax.plot(offsets, values, marker="o", ms=3, lw=0.8, label=corner)
    ax.axhline(250, color="r", lw=0.8, ls="--", label="250 ns limit")
    ax.set_xlabel("PD release, ns after 100 ns (PHI1 rises at 101 ns)")
    ax.set_ylabel("wake-up (ns)")
    ax.legend(fontsize=8, ncol=3)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    return 0


# OUTPUT OFFSET HISTOGRAM
def offset(out: Path, runs: list[Path]) -> int:
    values = []
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            return fail(f"no {log}")
        found = re.search(r"^(vos_out_mv|vout_mv) = (\S+)", log.read_text(), re.MULTILINE)
        if not found:
            return fail(f"{log} prints no output offset")
        values.append(float(found.group(2)))
    if len(values) < 2:
        return fail("fewer than two samples")
    mean = sum(values) / len(values)
    sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    ax.hist(values, bins=10)
    ax.set_xlabel("output offset, VOUTP - VOUTN at zero input (mV)")
    ax.set_ylabel("seeds")
    ax.set_title(f"{len(values)} seeds, mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    return 0


# GAIN AGAINST TEMPERATURE
def gain(out: Path, files: list[Path]) -> int:
    points: dict[tuple[str, str], list[tuple[float, float]]] = {}
    for f in files:
        with f.open() as fh:
            for rec in csv.DictReader(fh):
                if rec["row"] not in ("gain_cm", "gain_swing"):
                    continue
                found = re.search(r"temp=(-?[0-9.]+)", rec["where"])
                if not found:
                    continue
                corner = rec["where"].split()[0]
                points.setdefault((rec["row"], corner), []).append((float(found.group(1)), float(rec["value"])))
    if not points:
        return fail("no gain_cm or gain_swing figure with a temperature")
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    for (row, corner), values in sorted(points.items()):
        values.sort()
        supply = {"tt": "tt, 1.20 V", "ss_hot": "ss, 1.14 V", "ss_cold": "ss, 1.14 V", "ff_hot": "ff, 1.26 V"}
        ax.plot([v[0] for v in values], [v[1] for v in values], marker="o", ms=3,
                label=f"{row}, {supply.get(corner, corner)}")
    ax.axhline(55, color="r", lw=0.8, ls="--", label="55 dB at common mode")
    ax.axhline(50, color="r", lw=0.8, ls=":", label="50 dB at 0.25 V swing")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("open-loop gain (dB)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    return 0


def main() -> int:
    if len(sys.argv) < 4:
        return fail(__doc__)
    kind, args = sys.argv[1], sys.argv[2:]
    if kind == "settle":
        return settle(Path(args[0]), Path(args[1]))
    if kind == "wake":
        return wake(Path(args[0]), Path(args[1]))
    if kind == "offset":
        return offset(Path(args[0]), [Path(a) for a in args[1:]])
    if kind == "gain":
        return gain(Path(args[0]), [Path(a) for a in args[1:]])
    return fail(f"unknown curve {kind}")


if __name__ == "__main__":
    sys.exit(main())
