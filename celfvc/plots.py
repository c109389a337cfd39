"""Figures for the datasheet: tuning curves, the lock transient and the phase noise."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TUNING_COLUMNS = ("band", "vctrl_v", "freq_ghz")
LOCK_COLUMNS = ("time_ns", "vctrl_v", "freq_error_pct", "vx_v", "vy_v")


class PlotError(ValueError):
    pass


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in names if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: missing columns {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{path}: no data rows")
    try:
        columns = {name: np.array([float(row[name]) for row in rows]) for name in names}
    except (TypeError, ValueError) as problem:
        raise PlotError(f"{path}: {problem}") from None
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: column {name} holds a NaN or infinity")
    return columns


def _save(figure, png):
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=90)
    plt.close(figure)


def tuning(csv_path, png):
    data = read_columns(csv_path, TUNING_COLUMNS)
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in np.unique(data["band"]):
        mine = data["band"] == band
        order = np.argsort(data["vctrl_v"][mine])
        axes.plot(data["vctrl_v"][mine][order], data["freq_ghz"][mine][order], marker="o",
                  markersize=3, label=f"band {int(band)}")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    _save(figure, png)


def lock(folder, png):
    data = read_columns(Path(folder) / "lock.csv", LOCK_COLUMNS)
    time = data["time_ns"]
    figure, (error, control, holds) = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    error.plot(time, data["freq_error_pct"], color="tab:red")
    error.axhline(0.0, color="black", linewidth=0.5)
    error.set_ylabel("error (%)")
    control.plot(time, data["vctrl_v"], color="tab:blue")
    control.set_ylabel("VCTRL (V)")
    holds.plot(time, data["vx_v"], label="VX")
    holds.plot(time, data["vy_v"], label="VY")
    holds.set_ylabel("hold (V)")
    holds.set_xlabel("time (ns)")
    holds.legend(fontsize=7)
    for axes in (error, control, holds):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    _save(figure, png)


def phase_noise(csv_path, png):
    path = Path(csv_path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as handle:
        names = next(csv.reader(handle), [])
    if len(names) < 2 or names[0] != "offset_hz":
        raise PlotError(f"{path}: the first column must be offset_hz, followed by the sources")
    data = read_columns(path, names)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    sources = [name for name in names[1:] if name not in ("total", "ring alone")]
    # a dozen sources outrun the default cycle of ten colours; the darker ten come first
    colours = plt.get_cmap("tab20").colors
    palette = colours[0::2] + colours[1::2]
    for name in names[1:]:
        style = {"total": dict(color="black", linewidth=2),
                 "ring alone": dict(color="gray", linestyle="--")}.get(name)
        if style is None:
            style = dict(color=palette[sources.index(name) % len(palette)])
        axes.semilogx(data["offset_hz"], data[name], label=name, **style)
    # a source that cancels at some offsets dips without bound, so the floor sits 60 dB under the total
    lowest = min(float(np.min(data[name])) for name in names[1:])
    if "total" in data:
        lowest = max(lowest, float(np.min(data["total"])) - 60)
    axes.set_ylim(bottom=lowest)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    _save(figure, png)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    kinds = {"tuning": tuning, "lock": lock, "phase_noise": phase_noise}
    if len(argv) != 3 or argv[0] not in kinds:
        print("usage: python3 -m celfvc.plots tuning CSV PNG | lock FOLDER PNG | phase_noise CSV PNG",
              file=sys.stderr)
        return 2
    try:
        kinds[argv[0]](argv[1], argv[2])
    except PlotError as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
