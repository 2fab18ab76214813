import pathlib
import re
import subprocess

import spice

MARK = "@@done"
# what ngspice prints for a bad command or a missing vector, which a deck run in batch would stop on
COMMAND_FAULT = re.compile(r"no such command|is not available|no such vector", re.IGNORECASE)


class Session:
    """One ngspice process that runs many analyses of one circuit, driven through its pipe.

    The deck is read once, and each later run changes sources, codes and temperature with alter
    and option commands. A run in a session gives the same waveforms as the same case in a deck
    of its own, and saves the second or so that ngspice takes to read the models each time.
    Everything sent and received goes to NAME.log in the corner's folder.
    """

    def __init__(self, corner, name, body, includes=(), temp=None):
        lines = [f"{name}", f".include {corner.header}"]
        if temp is not None:
            lines.append(f".temp {temp}")
        lines.append(f".include {corner.netlist}")
        lines += [f".include {pathlib.Path(path).resolve()}" for path in includes]
        lines.append(body)
        lines.append(".end")
        self.deck = corner.workdir / f"{name}.sp"
        self.deck.write_text("\n".join(lines) + "\n")
        self.log = open(corner.workdir / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=corner.workdir, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command([])

    def command(self, lines):
        """Send LINES, wait until ngspice has run them, and return what it printed.

        Any ngspice error, or the process ending, raises SimulationError.
        """
        self.count += 1
        mark = f"{MARK}{self.count}"
        text = "\n".join(lines + [f"echo {mark}"]) + "\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise spice.SimulationError(f"{self.deck}: ngspice has ended") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        else:
            self.log.flush()
            raise spice.SimulationError(f"{self.deck}: ngspice ended with exit {self.process.wait()}")
        faults = [line.strip() for line in output
                  if (spice.FAULT.search(line) and "compatibility" not in line) or COMMAND_FAULT.search(line)]
        if faults:
            self.log.flush()
            raise spice.SimulationError(f"{self.deck}: " + "; ".join(faults[:5]))
        return output

    def figures(self, lines):
        return spice.figures("".join(self.command(lines)))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        self.process.wait()
        self.process.stdout.close()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
