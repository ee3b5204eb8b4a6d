"""ngspice in pipe mode"""

import os
import pathlib
import re
import subprocess

FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix",
                     re.IGNORECASE | re.MULTILINE)


class Session:
    """One ngspice process in pipe mode that loads a deck once and runs the commands it is sent,
    so that a bench's runs pay for the models and cells once; its mismatch sample, from the
    header's seed, stays the same from run to run."""

    def __init__(self, folder, name, deck):
        self.folder = pathlib.Path(folder)
        self.name = name
        self.count = 0
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck_path.name], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.send([])

    def send(self, commands):
        """Send commands, wait for ngspice to finish them and return what it printed."""
        self.count += 1
        marker = f"@@done {self.count}"
        self.process.stdin.write("\n".join(list(commands) + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            printed.append(line)
        else:
            tail = "".join(printed[-15:])
            raise RuntimeError(f"ngspice failed in {self.name}: it ended with exit {self.process.wait()}\n{tail}")
        text = "".join(printed)
        if FAILURE.search(text):
            raise RuntimeError(f"ngspice failed in {self.name}\n" + "\n".join(printed[-15:]))
        return text

    def cpu_s(self):
        """CPU seconds that the process has used so far."""
        fields = pathlib.Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
