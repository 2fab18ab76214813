import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402


def main(folder, output):
    folder = pathlib.Path(folder)
    waves = edges.read_wrdata(folder / "loop_wave.txt", ["v(ref_clk)", "v(div_clk)", "v(vctl)"])
    phase = numpy.loadtxt(folder / "phase_error.txt", ndmin=2)
    run = f"signoff sim signoff/hazel.toml loop --corner {folder.name}"

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(waves["time"] * 1e6, waves["v(vctl)"], linewidth=0.6)
    upper.set_ylabel("vctl (V)")
    lower.plot(phase[:, 0] * 1e6, phase[:, 1] * 1e9, marker=".", markersize=3, linewidth=0.6)
    lower.axhline(0.1, color="grey", linewidth=0.5, linestyle=":")
    lower.axhline(-0.1, color="grey", linewidth=0.5, linestyle=":")
    lower.set_ylabel("phase error (ns)")
    lower.set_xlabel("time (us)")
    upper.set_title(f"Whole transistor loop, schematic, {folder.name}\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
