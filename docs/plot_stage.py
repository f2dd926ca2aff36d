#!/usr/bin/env python3
"""Plot the stage bench's differential input and output (make demo).

Reads stage_wave.txt that benches/stage.sp writes with wrdata into its run
folder (columns: time, input, output; one time column with wr_singlescale)
and draws twice the input against the output, with the PD cycle marked.
Usage: plot_stage.py RUN_FOLDER OUT.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main() -> int:
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    wave = run / "stage_wave.txt"
    if not wave.is_file():
        print(f"plot_stage: no {wave}; did the stage bench run?", file=sys.stderr)
        return 1
    t, vin, vout = [], [], []
    for line in wave.read_text().splitlines():
        parts = line.split()
        if len(parts) != 3:
            continue
        try:
            a, b, c = (float(x) for x in parts)
        except ValueError:
            continue
        t.append(a * 1e6)
        vin.append(2 * b)
        vout.append(c)
    if not t:
        print(f"plot_stage: {wave} holds no data", file=sys.stderr)
        return 1
    fig, ax = plt.subplots(figsize=(7, 3), dpi=100)
    ax.plot(t, vin, lw=0.8, color="0.6", label="2 (VINP - VINN)")
    ax.plot(t, vout, lw=1.0, color="C0", label="VOUTP - VOUTN")
    ax.axvspan(0.0, 0.005, color="C1", alpha=0.12, label="PD high")
    ax.axvspan(0.862, 1.005, color="C1", alpha=0.12)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("differential (V)")
    ax.set_title("HOPRA stage at tt, core extracted (benches/stage.sp)", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot_stage: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
