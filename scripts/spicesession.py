# ==============================================================================
# spicesession.py  --  one ngspice process kept across analyses
# ==============================================================================
import queue
import re
import subprocess
import threading
import time

from spicerun import ERRORS, BenchError, corner

PROMPT = re.compile(r"^ngspice \d+ -> ")

# pipe mode goes on past these, where a batch run would stop or print nothing
STOPPED = re.compile(r"interrupted due to error|is not a valid .* line, ignored|No such file or directory|"
                     r"is not available or has zero length", re.M)


class Session:
    """ngspice in pipe mode on one deck, so that analyses after alter need no new netlist.

    The deck is expanded once, which costs several seconds with the kit's
    mismatch models. Every call of run() ends with an echoed marker, and the
    text up to it is checked for the same errors as a batch run.
    """

    def __init__(self, name, body, where=None, title=None, timeout=3600):
        self.where = where or corner()
        folder = self.where["dir"]
        self.name, self.timeout, self.count = name, timeout, 0
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join([
            f"* {title or name} at {self.where['name']}",
            f".include {self.where['header']}",
            f".include {self.where['netlist']}",
            body.strip(),
            ".end",
            "",
        ]))
        self.log = open(folder / f"{name}.log", "w")
        self.lines = queue.Queue()
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands):
        """Send COMMANDS and return what ngspice printed for them, without its prompts."""
        self.count += 1
        marker = f"end of step {self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise BenchError(f"ngspice on {self.name}.sp ended early; see {self.name}.log")
        deadline, text = time.monotonic() + self.timeout, []
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self.close()
                raise BenchError(f"ngspice ran past {self.timeout} s on {self.name}.sp")
            if line is None:
                self.log.write("".join(text))
                raise BenchError(f"ngspice on {self.name}.sp ended before step {self.count}; see {self.name}.log")
            line = PROMPT.sub("", line)
            if line.strip() == marker:
                break
            text.append(line)
        output = "".join(text)
        self.log.write(output)
        self.log.flush()
        found = ERRORS.search(output) or STOPPED.search(output)
        if found:
            raise BenchError(f"ngspice failed on {self.name}.sp: {found.group(0).strip()}; see {self.name}.log")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
