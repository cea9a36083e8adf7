import re
import shutil
import subprocess
from pathlib import Path

FAILURE = re.compile(r"error|aborted|timestep too small|no such command|unable to find|singular matrix"
                     r"|simulation interrupted|cannot open|fatal", re.IGNORECASE)
PROMPT = re.compile(r"^ngspice \d+ -> ")
QUESTION = re.compile(r"y/n\s*\?\s*$")


# The direct Newton start of an operating point can meet a singular matrix on
# the extracted core (TX1's feed, a base node) at some mismatch samples before
# gmin stepping converges, and the search treats that warning as a failure. The
# decks of the command benches therefore go to gmin stepping at once.
OPERATING_POINT = ".options noopiter"


class SimulationError(Exception):
    pass


class Ngspice:
    """One ngspice process in pipe mode, so that a search keeps its circuit and mismatch sample between steps."""

    def __init__(self, deck, program="ngspice"):
        deck = Path(deck)
        executable = shutil.which(program)
        if executable is None:
            raise SimulationError(f"{program} is not on PATH")
        self.log = []
        self.count = 0
        self.process = subprocess.Popen([executable, "-p", deck.name], cwd=deck.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            self.run()
        except SimulationError:
            self.close()
            raise

    def run(self, *commands):
        """Send commands, wait until ngspice has done them, and fail on any error that it prints."""
        self.count += 1
        marker = f"@@giadu-done-{self.count}"
        try:
            for command in commands:
                self.process.stdin.write(command + "\n")
            self.process.stdin.write(f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(self.failure("ngspice stopped")) from None

        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log += output
                status = self.process.wait()
                raise SimulationError(self.failure(f"ngspice stopped (exit {status})"))
            text = PROMPT.sub("", line.rstrip("\n"))
            if text.strip() == marker:
                break
            output.append(text)

            # A question (such as whether to run despite parameter errors) would
            # swallow the commands that follow, so it is answered no at once.
            if QUESTION.search(text):
                self.answer_no()
        self.log += output

        sent = {command.strip() for command in commands} | {f"echo {marker}"}
        for text in output:
            if text.strip() not in sent and FAILURE.search(text):
                raise SimulationError(self.failure(f"ngspice: {text.strip()}"))
        return output

    def answer_no(self):
        try:
            self.process.stdin.write("n\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass

    def failure(self, reason):
        tail = "\n".join(self.log[-40:])
        return f"{reason}\n--- last ngspice output ---\n{tail}"

    def close(self):
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.process.stdout.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
