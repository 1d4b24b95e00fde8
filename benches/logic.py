import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasurementError  # noqa: E402

MODEL = ROOT / "model/tropa_model.sv"
RTL = ROOT / "rtl/tropa_ctrl.sv"
LOGIC_BENCH = ROOT / "benches/tropa_logic_tb.sv"
RESET_BENCH = ROOT / "benches/tropa_reset_tb.sv"

FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
FIGURE = re.compile(r"(\w+) = (-?\d+)")


def run(command, folder, log_name, env=None):
    try:
        done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True, env=env)
    except FileNotFoundError as error:
        raise MeasurementError(f"{command[0]} is not installed") from error
    (folder / log_name).write_text(done.stdout + done.stderr)
    if done.returncode:
        last = (done.stderr.strip() or done.stdout.strip() or "no output").split("\n")[-1]
        raise MeasurementError(f"{command[0]} exited with {done.returncode} ({log_name}): {last}")
    return done


def simulate(folder, name, top, sources, defines=()):
    """Compile and run one Icarus bench; returns what vvp printed."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", image, "-s", top]
    command += [f"-D{define}" for define in defines]
    command += sources
    compiled = run(command, folder, f"{name}.compile.log")

    # icarus reports an unsupported construct as "sorry" and still writes an image
    refused = [line for line in compiled.stderr.split("\n") if re.search(r"\b(sorry|error)\b", line, re.I)]
    if refused:
        raise MeasurementError(f"iverilog refused {name}: {refused[0].strip()}")

    return run(["vvp", "-n", image], folder, f"{name}.log").stdout


def read_counts(text, total, figure, marker):
    """The figure and the number of items a bench looked at, after every line of its output is accounted for."""
    counts = {}
    listed = 0
    for line in text.split("\n"):
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if line.startswith(marker + " "):
            listed += 1
            continue
        match = FIGURE.fullmatch(line)
        if match and match.group(1) in (total, figure):
            if match.group(1) in counts:
                raise MeasurementError(f"{match.group(1)} is printed twice")
            counts[match.group(1)] = int(match.group(2))
            continue
        raise MeasurementError(f"unread line: {line}")

    for name in (total, figure):
        if name not in counts:
            raise MeasurementError(f"no {name} line, so the bench did not finish")
    if counts[total] <= 0:
        raise MeasurementError(f"the bench made no {total}")
    if counts[figure] < 0 or counts[figure] > counts[total]:
        raise MeasurementError(f"{figure} = {counts[figure]} out of {counts[total]} {total}")
    if listed != counts[figure]:
        raise MeasurementError(f"{figure} = {counts[figure]}, but {listed} {marker} lines")
    return counts[figure], counts[total]


def logic_failures(folder, name, netlist, defines=()):
    """Failed checks of the self-checking bench around the model, with the control block taken from netlist."""
    text = simulate(folder, name, "tropa_logic_tb", [LOGIC_BENCH, MODEL, *netlist], defines)
    return read_counts(text, "checks", "failures", "FAIL")


def reset_unknowns(folder, name, netlist, defines=()):
    text = simulate(folder, name, "tropa_reset_tb", [RESET_BENCH, MODEL, *netlist], defines)
    return read_counts(text, "observations", "reset_unknowns", "UNKNOWN")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/bench")
    try:
        failures, checks = logic_failures(folder, "logic", [RTL])
        unknowns, observations = reset_unknowns(folder, "reset", [RTL])
    except MeasurementError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"observations = {observations}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
