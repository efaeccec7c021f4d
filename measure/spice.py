"""Running ngspice decks on the corner's models and the cells that signoff writes for a bench."""

import os
import re
import subprocess
from pathlib import Path

from .waves import MeasurementError

TROUBLE = re.compile(r"(?im)^.*(?:\berror\b|timestep too small|simulation\(s\) aborted|no such vector).*$")
STOPPED = "timestep too small"
REVERSAL = re.compile(r"time reversal \(([-+.\de]+)->([-+.\de]+)\) in Icarus")
SHIM_SLACK = 1e-9  # s, twice the co-simulated sequencer's clock-to-output delay


def deck_body(path):
    """A deck's lines after its title, without its closing .end."""
    body = Path(path).read_text().split("\n", 1)[1]
    return re.sub(r"(?im)^\s*\.end\s*\Z", "", body.rstrip() + "\n")


def ngspice(folder, name, body, program="ngspice"):
    """Run a deck with the corner's models and the cells; fail on any error."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {name}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n.include \"{os.environ['SIGNOFF_NETLIST']}\"\n{body}\n.end\n")
    done = subprocess.run([program, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    trouble = TROUBLE.findall(log)

    # After a rejected step ngspice can ask the Icarus shim for a time shortly before the one it
    # already reached. The shim waits for ngspice to catch up and goes on, so a step back of less
    # than SHIM_SLACK is only reported, and a longer one fails the run.
    reversals = [float(ahead) - float(asked) for ahead, asked in REVERSAL.findall(log)]
    if reversals and max(reversals) < SHIM_SLACK:
        trouble = [line for line in trouble if "time reversal" not in line]
        print(f"{name}: the Icarus shim was asked {len(reversals)} times for an earlier time, by at most {max(reversals) * 1e12:.0f} ps")
    if done.returncode or trouble:
        raise MeasurementError(f"ngspice failed on {name}: {'; '.join(trouble[:3]) or f'exit code {done.returncode}'}")
    return log


def stopped(error):
    """Whether ngspice gave up on a run with 'timestep too small'."""
    return STOPPED in str(error).lower()


def ngspice_steps(folder, name, body, steps, program="ngspice", accept=None, dropped=None):
    """Run a deck with each largest time step in turn until one carries the run to its end.

    body: the deck's body for a step. Only 'timestep too small' moves on to the next step, and the
    last step's failure is raised. accept(step), if given, judges a run that ngspice finished; a
    MeasurementError from it moves on to the next step too, and that run's log goes into the list
    `dropped`, so that its cost can be counted. Returns the log and the step that carried the run."""
    for step in steps:
        try:
            log = ngspice(folder, name, body(step), program)
        except MeasurementError as error:
            if not stopped(error) or step == steps[-1]:
                raise
            print(f"{name}: ngspice stopped with steps of up to {step}s; running again with smaller steps")
            continue
        if accept is not None:
            try:
                accept(step)
            except MeasurementError as error:
                if dropped is not None:
                    dropped.append(log)
                if step == steps[-1]:
                    raise
                print(f"{name}: {error} with steps of up to {step}s; running again with smaller steps")
                continue
        return log, step
