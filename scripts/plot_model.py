#!/usr/bin/env python3
# ==============================================================================
# plot_model.py  Retention model curves for the datasheet
# ==============================================================================

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from scipy import stats  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZE = (6.0, 4.0)
DPI  = 100
SPEC_PFAIL = 1e-9


def read(folder, name, columns):
    path = pathlib.Path(folder) / name
    if not path.is_file():
        raise SystemExit(f"plot_model: {path}: missing")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or any(column not in rows[0] for column in columns):
        raise SystemExit(f"plot_model: {path}: expected the columns {', '.join(columns)}")
    try:
        return [{column: row[column] if column in ("bias", "point", "mode") else float(row[column])
                 for column in columns} for row in rows]
    except ValueError as error:
        raise SystemExit(f"plot_model: {path}: {error}") from None


def pfail(beta):
    return stats.norm.sf(beta)


# ------------------------------------------------------------------------------
# Pfail against VGND
# ------------------------------------------------------------------------------

def plot_vgnd(folder, output):
    grid = read(folder, "model_pfail_vgnd.csv", ["temp_c", "vgnd_mv", "beta_first"])
    points = read(folder, "model_pfail_points.csv", ["temp_c", "point", "vgnd_mv", "beta"])
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for temperature, colour in ((70.0, "tab:red"), (0.0, "tab:blue")):
        rows = sorted((row for row in grid if row["temp_c"] == temperature), key=lambda row: row["vgnd_mv"])
        finals = sorted((row for row in points if row["temp_c"] == temperature), key=lambda row: row["vgnd_mv"])
        if not rows or not finals:
            raise SystemExit(f"plot_model: no rows at {temperature:g} C")
        axes.semilogy([row["vgnd_mv"] for row in rows], [pfail(row["beta_first"]) for row in rows],
                      color=colour, linestyle="--", linewidth=1,
                      label=f"{temperature:g} C, first estimate")
        axes.semilogy([row["vgnd_mv"] for row in finals], [pfail(row["beta"]) for row in finals],
                      color=colour, marker="o", linestyle="none",
                      label=f"{temperature:g} C, re-linearised")
        settled = [row for row in finals if row["point"] == "s"]
        for row in settled:
            axes.axvline(row["vgnd_mv"], color=colour, linestyle=":", linewidth=1)
    axes.axhline(SPEC_PFAIL, color="black", linewidth=1, label="specification limit")
    axes.set_xlabel("VGND (mV)")
    axes.set_ylabel("bit Pfail after 10 years")
    axes.set_title("Retention Pfail against VGND, ss 1.08 V (model)", fontsize=10)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Pfail against age
# ------------------------------------------------------------------------------

def plot_years(folder, output):
    rows = read(folder, "model_pfail_years.csv", ["temp_c", "bias", "vgnd_mv", "years", "beta"])
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for bias, colour in (("settled", "tab:green"), ("1e-9", "tab:purple")):
        curve = sorted((row for row in rows if row["bias"] == bias), key=lambda row: row["years"])
        if not curve:
            raise SystemExit(f"plot_model: no rows for the {bias} bias")
        axes.loglog([row["years"] for row in curve], [pfail(row["beta"]) for row in curve],
                    color=colour, marker="o", markersize=3,
                    label=f"VGND {curve[0]['vgnd_mv']:.0f} mV" + (" (settled)" if bias == "settled" else ""))
    axes.axhline(SPEC_PFAIL, color="black", linewidth=1, label="specification limit")
    axes.set_xlabel("age (years)")
    axes.set_ylabel("bit Pfail")
    axes.set_title(f"Retention Pfail against age, ss 1.08 V {rows[0]['temp_c']:g} C (model)",
                   fontsize=10)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Retention model curves from a model bench run")
    parser.add_argument("folder", help="run folder of the model bench ($SIGNOFF_DIR)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    options = parser.parse_args(argv[1:])
    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_vgnd(options.folder, out / "model_pfail_vgnd.png")
    plot_years(options.folder, out / "model_pfail_years.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
