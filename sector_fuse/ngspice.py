import re
import subprocess
import threading
import queue

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ANSWER = re.compile(r"^\s*(\S+)\s*=\s*(" + NUMBER + r")\s*$")

# Output lines that mean the last commands did not do what was asked. ngspice keeps going after
# most of them, so every batch is checked before its answers are used.
ERROR_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"\berror:",
        r"\bfailed\b",
        r"warning from checkvalid",
        r"no such (?:command|vector|device|parameter|file)",
        r"not available",
        r"simulation interrupted",
        r"timestep too small",
        r"singular matrix",
        r"could not find",
        r"unknown (?:parameter|device|subckt|model)",
        r"not found",
        r"doanalyses",
        r"fatal",
        r"aborted",
    )
]


class NgspiceError(RuntimeError):
    pass


class Session:
    """Keeps one ngspice alive for a whole search, so the models load once."""

    def __init__(self, workdir, command=("ngspice", "-p"), timeout=300.0, log=None):
        self.timeout = timeout
        self.log = log
        self.batches = 0
        self.process = subprocess.Popen(
            list(command),
            cwd=workdir,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def run(self, commands):
        """Sends commands, waits for a marker, and returns the lines printed in between."""
        if isinstance(commands, str):
            commands = [commands]
        if self.process.poll() is not None:
            raise NgspiceError(f"ngspice has exited with code {self.process.returncode}")
        self.batches += 1
        marker = f"@@batch{self.batches}@@"
        text = "".join(command.rstrip("\n") + "\n" for command in commands)
        try:
            self.process.stdin.write(text + f"echo {marker}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise NgspiceError(f"ngspice took no input: {error}") from error

        lines = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                self.process.kill()
                raise NgspiceError(f"no answer from ngspice within {self.timeout:.0f} s to: {commands[0]}")
            if line is None:
                raise NgspiceError(
                    "ngspice died before it answered:\n" + "\n".join(lines[-20:]))
            if self.log is not None:
                self.log.write(line + "\n")
            if marker in line and f"echo {marker}" not in line:
                break
            lines.append(line)
        check(lines, commands)
        return lines

    def values(self, commands, names):
        """Runs commands and returns the named answers, each printed as 'name = value'."""
        return parse_values(self.run(commands), names)


# One way of stepping to an operating point may fail while the next succeeds; ngspice says so in
# a warning, and a real failure still ends in an error line.
BENIGN = re.compile(r"^\s*warning: (?:dynamic|true) gmin stepping failed|^\s*warning: source stepping failed",
                    re.IGNORECASE)


def check(lines, commands=()):
    for line in lines:
        if "->" in line and line.split("->", 1)[0].strip().startswith("ngspice"):
            continue
        if BENIGN.match(line):
            continue
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                shown = "; ".join(commands)[:300]
                raise NgspiceError(f"ngspice reported '{line.strip()}' after: {shown}")


def parse_values(lines, names):
    """Every name must be answered exactly once with a number."""
    found = {}
    for line in lines:
        if "->" in line and line.split("->", 1)[0].strip().startswith("ngspice"):
            continue
        match = ANSWER.match(line)
        if match:
            key = match.group(1).lower()
            if key in found:
                raise NgspiceError(f"ngspice answered {key} twice")
            found[key] = float(match.group(2))
        elif "=" in line:
            key = line.split("=", 1)[0].strip().lower()
            if key in (name.lower() for name in names):
                raise NgspiceError(f"garbled answer from ngspice: '{line.strip()}'")
    result = {}
    for name in names:
        if name.lower() not in found:
            raise NgspiceError(f"ngspice gave no value for {name}")
        result[name] = found[name.lower()]
    return result
