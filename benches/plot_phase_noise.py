import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

SHOWN = {"total": "total", "vbias": "vbn with vbp_fix", "vcasc": "vcasc", "follower": "control follower",
         "ring": "ring devices", "pump": "pump", "r1": "filter (R1)", "beta": "beta_bias"}


def read_phase_noise(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no phase noise table")
    header = path.read_text().splitlines()[0].split()
    if header[:2] != ["frequency", "total"] or not set(SHOWN) <= set(header):
        raise ValueError(f"{path}: header {header[:4]} is not a phase noise table")
    table = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(header) or not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: {table.shape[1]} columns for {len(header)} names, or values that are not numbers")
    return {name: table[:, column] for column, name in enumerate(header)}


def main(folder, output):
    folder = pathlib.Path(folder)
    columns = read_phase_noise(folder / "phase_noise.txt")
    run = f"signoff sim signoff/hazel.toml model --corner {folder.name}"

    figure, axes = pyplot.subplots(figsize=(6.4, 4.8), dpi=100)
    for name, label in SHOWN.items():
        # one-sided rad^2/Hz to single-sideband dBc/Hz
        level = 10 * numpy.log10(columns[name] / 2)
        axes.semilogx(columns["frequency"], level, label=label, linewidth=1.6 if name == "total" else 0.9,
                      color="black" if name == "total" else None)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise at 1.0 GHz (dBc/Hz)")
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -180))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Phase noise by source, model estimate, {folder.name}\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
