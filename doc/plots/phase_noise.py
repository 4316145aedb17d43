#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phase_noise.py : output phase noise by source from a parameter set
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import noise, parameters  # noqa: E402

FLOOR_DBC = -200


def plot(p, output, label):
    frequency = np.geomspace(noise.LOW_HZ, noise.HIGH_HZ, 800)
    spectra = noise.output_phase_noise(p, frequency)
    shares = noise.jitter(p)

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for name in noise.SOURCES:
        level = spectra[name]
        if np.all(level < FLOOR_DBC):
            continue
        axes.semilogx(frequency, level, linewidth=1, label=f"{name} ({shares[name]:.3f} ps)")
    axes.semilogx(frequency, spectra["total"], color="black", linewidth=1.6,
                  label=f"total ({shares['total']:.3f} ps rms)")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise at the 2.0 GHz outputs by source, estimate\n{label}", fontsize=11)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="output phase noise by source, estimated from a saved parameter set")
    parser.add_argument("parameters", type=Path, help="parameter set written by the model bench (JSON)")
    parser.add_argument("--label", default="model, tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/phase_noise.png")
    arguments = parser.parse_args()
    plot(parameters.load(arguments.parameters), arguments.out, arguments.label)


if __name__ == "__main__":
    main()
