#!/usr/bin/env python3
"""Tuning curves of the 32 bands at the typical corner, from the oscillator bench's results."""

import json
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/run/osc/tt/results.json"
PLOT = ROOT / "doc/plots/tuning_tt.png"


def main():
    if "--rerun" in sys.argv or not RESULTS.exists():
        environment = dict(os.environ, DITRA_CORNER="tt")
        environment.pop("SIGNOFF_DIR", None)
        subprocess.run([sys.executable, str(ROOT / "benches/osc.py")], env=environment, check=True)
    saved = json.loads(RESULTS.read_text())
    if saved["corner"] != "tt":
        sys.exit(f"{RESULTS} holds corner {saved['corner']}, not tt")

    figure, axes = plt.subplots(figsize=(7, 5))
    colours = plt.get_cmap("viridis")
    bands = saved["bands"]
    for band, frequencies in zip(bands, saved["frequency_hz"]):
        axes.plot(saved["vctrl"], [f / 1e6 for f in frequencies], color=colours(band / bands[-1]), marker=".",
                  linewidth=1)
    for target in (650, 1000):
        axes.axhline(target, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Oscillator bands 0 to 31, bank at 24 of 48, tt (schematic, osc bench)")
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(bands[0], bands[-1]))
    figure.colorbar(scale, ax=axes, label="band")
    axes.grid(alpha=0.3)
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=120)
    print(f"wrote {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
