#!/usr/bin/env python3
"""Datasheet plots from bench records."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def table(path):
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def lock(record, output, label):
    data = table(record)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(data["ref_edge_ns"], data["phase_error_ps"], ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    bottom.plot(data["ref_edge_ns"], data["vtune_v"], ".-", markersize=3)
    bottom.set_ylabel("VTUNE (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def tuning(record, output, label):
    data = table(record)
    figure, axes = plt.subplots(figsize=(6, 4.5))
    bands = sorted(set(int(band) for band in data["band"]))
    for band in bands:
        points = sorted((v, f) for b, v, f in zip(data["band"], data["offset_v"], data["f_ghz"]) if int(b) == band)
        axes.plot([v for v, _ in points], [f for _, f in points], ".-", markersize=3, label=str(band))
    axes.set_xlabel("VTUNE - VMID (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(label, fontsize=9)
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def phase_noise(record, output, label):
    data = table(record)
    figure, axes = plt.subplots(figsize=(6, 4.5))
    offset = data.pop("offset_hz")
    total = data.pop("total")
    for name, values in data.items():
        axes.semilogx(offset, values, linewidth=1, label=name.replace("_", " "))
    axes.semilogx(offset, total, color="black", linewidth=2, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) after the loop (dBc/Hz)")
    axes.set_ylim(max(min(total) - 60, -200), max(total) + 10)
    axes.set_title(label, fontsize=7)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["lock", "tuning", "phase_noise"])
    parser.add_argument("record")
    parser.add_argument("output")
    parser.add_argument("--label", default="")
    args = parser.parse_args()
    {"lock": lock, "tuning": tuning, "phase_noise": phase_noise}[args.kind](Path(args.record), Path(args.output), args.label)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
