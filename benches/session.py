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

    def __init__(self, corner, name, body, includes=(), temp=None, kit=False):
        self.deck = spice.write_deck(corner, name, body, includes, temp, kit)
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

    def close(self, quiet=False):
        """End ngspice. A non-zero exit raises SimulationError unless QUIET."""
        running = self.process.poll() is None
        try:
            if running:
                self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        if running:
            self.log.write(self.process.stdout.read())
        self.process.wait()
        self.process.stdout.close()
        self.log.close()
        if self.process.returncode != 0 and not quiet:
            raise spice.SimulationError(f"{self.deck}: ngspice exit {self.process.returncode}")

    def __enter__(self):
        return self

    def __exit__(self, kind, *_):
        # Keep the error that ended the block rather than the exit that followed it
        self.close(quiet=kind is not None)
