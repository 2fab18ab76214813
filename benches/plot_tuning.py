import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402


def read_bands(path):
    path = pathlib.Path(path)
    header = path.read_text().splitlines()[0].split()
    if header[:5] != ["#", "GHz,", "code", "by", "row,"] or header[5] != "vctl":
        raise ValueError(f"{path}: not a band table")
    controls = numpy.array([float(value) for value in header[6:]])
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[1] != controls.size:
        raise ValueError(f"{path}: {table.shape[1]} columns for {controls.size} control points")
    return controls, table


def main(folder, output):
    folder = pathlib.Path(folder)
    controls, table = read_bands(folder / "bands.txt")
    run = f"signoff sim signoff/hazel.toml vco --corner {folder.name}"

    figure, axes = pyplot.subplots(figsize=(6.4, 4.8), dpi=100)
    colours = pyplot.cm.viridis(numpy.linspace(0, 1, table.shape[0]))
    for code, (row, colour) in enumerate(zip(table, colours)):
        axes.plot(controls, row, color=colour, linewidth=0.8, marker="o", markersize=2,
                  label=str(code) if code % 8 == 0 else None)
    axes.axhspan(0.9, 1.1, color="grey", alpha=0.15, linewidth=0)
    axes.set_xlabel("vctl (V), over the pump's working range")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(title="band", fontsize=7, title_fontsize=7)
    axes.set_title(f"VCO tuning curves, schematic, {folder.name}\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
