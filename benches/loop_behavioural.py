import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edges  # noqa: E402
import spice  # noqa: E402

RELEASE = 24.3e-9          # the deck's detector reset ends here
PERIOD = 20e-9
SETTLED_CYCLES = 20


def main(folder):
    folder = pathlib.Path(folder)
    log = (folder / "run.log").read_text(errors="replace")
    faults = [line for line in log.splitlines() if spice.FAULT.search(line) and "compatibility" not in line]
    if faults:
        raise spice.SimulationError("; ".join(faults[:5]))
    waves = edges.read_wrdata(folder / "loop_wave.txt", ["v(ref_clk)", "v(div_clk)", "v(vctl)"])
    reference = edges.crossings(waves["time"], waves["v(ref_clk)"], 0.9)
    divider = edges.crossings(waves["time"], waves["v(div_clk)"], 0.9)
    errors = edges.phase_errors(reference[reference > RELEASE], divider[divider > RELEASE], PERIOD)
    print(f"start_err_ps = {errors[0] * 1e12:.1f}")
    print(f"lock_err_ps = {edges.settled_error(errors, SETTLED_CYCLES) * 1e12:.1f}")


if __name__ == "__main__":
    main(sys.argv[1])
