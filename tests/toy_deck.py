"""Runs a bench's control lines on a toy circuit with known answers."""
import os
import re
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def control_lines(bench):
    with open(bench) as handle:
        text = handle.read()
    start = text.index("\n.control")
    end = text.index("\n.endc", start)
    return text[start + 1:end + len("\n.endc") + 1]


def run(toy_path, bench, params=None, drop=None, control=None):
    """Returns (figures, ngspice output, exit code); params set .param values, drop removes lines by prefix,
    and control, where given, stands for the bench's whole control section."""
    with open(toy_path) as handle:
        toy = handle.read()
    for name, value in (params or {}).items():
        toy = re.sub(r"\b%s=\S+" % name, "%s=%s" % (name, value), toy, count=1)
    if drop:
        toy = "\n".join(line for line in toy.splitlines() if not line.startswith(drop))
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "toy.sp")
        with open(deck, "w") as handle:
            handle.write(toy + "\n" + (control or control_lines(bench)) + ".end\n")
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True,
                                cwd=folder, timeout=120)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, output, result.returncode
