"""Running ngspice and reading what it writes."""

import math
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

LOG_MARKERS = ("simulation(s) aborted", "Timestep too small")

# ngspice prints measures with six significant digits, so echo and print of
# one value can disagree in the last digit.
DUPLICATE_RELATIVE_TOLERANCE = 1e-5


class SimulationError(RuntimeError):
    """ngspice failed, or left output we cannot trust."""


def read_wrdata(path, names):
    """Read a file written by ngspice's ``wrdata`` for the vectors ``names``.

    ngspice writes, for every vector, the scale column followed by the value
    column (real data) or by the real and imaginary columns (complex data).
    The deck must leave ``wr_singlescale`` and ``wr_vecnames`` unset.

    Returns ``(scale, vectors)`` where ``vectors`` is a list holding one numpy
    array per name, in order, complex for complex data.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if not path.is_file():
        raise SimulationError(f"{path}: wrdata file is missing")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise SimulationError(f"{path}:{number}: non-numeric token in {line.strip()!r}") from None
        if rows and len(row) != len(rows[0]):
            raise SimulationError(
                f"{path}:{number}: ragged row with {len(row)} columns, expected {len(rows[0])}"
            )
        rows.append(row)
    if not rows:
        raise SimulationError(f"{path}: wrdata file is empty")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad_row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise SimulationError(f"{path}: NaN or infinity in data row {bad_row + 1}")

    width, remainder = divmod(data.shape[1], len(names))
    if remainder or width not in (2, 3):
        raise SimulationError(
            f"{path}: {data.shape[1]} columns do not fit {len(names)} vectors {names}"
        )

    scale = data[:, 0]
    vectors = []
    for index, name in enumerate(names):
        block = data[:, index * width:(index + 1) * width]
        if not np.array_equal(block[:, 0], scale):
            raise SimulationError(f"{path}: scale column of {name} differs from the first vector's")
        if width == 3:
            vectors.append(block[:, 1] + 1j * block[:, 2])
        else:
            vectors.append(block[:, 1].copy())
    return scale, vectors


def check_log(log_text, source="ngspice log"):
    """Raise SimulationError when the log reports an error or an aborted run."""
    for number, line in enumerate(log_text.splitlines(), start=1):
        if line.lstrip().startswith("Error") or any(marker in line for marker in LOG_MARKERS):
            raise SimulationError(f"{source}:{number}: {line.strip()}")


def cpu_seconds():
    """User plus system time of this process and of every child it has waited for (the simulations)."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def run_ngspice(deck_text, workdir, name, env=None):
    """Write ``name.sp`` in ``workdir``, run ``ngspice -b`` on it and return the log text.

    stdout and stderr go together to ``name.log``. ``env`` is passed to the
    process unchanged (None inherits ours). Decks should hold their own
    ``set num_threads=1`` so that runs stay single-threaded.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck_text)

    with open(log_path, "w") as log_file:
        completed = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=workdir,
            env=env,
            stdin=subprocess.DEVNULL,
            stdout=log_file,
            stderr=subprocess.STDOUT,
        )
    log_text = log_path.read_text()

    if completed.returncode != 0:
        raise SimulationError(f"{log_path}: ngspice exited with code {completed.returncode}")
    check_log(log_text, str(log_path))
    return log_text


def read_node_voltages(path):
    """Node voltages of an ASCII raw file of one operating point, as ``{node: volts}``.

    Device-internal nodes (names holding ``#``) and branch currents are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: raw file is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_start = lines.index("Values:") + 1
        first = lines[values_start].split()
        values = [float(first[1])] + [float(lines[values_start + index]) for index in range(1, count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path}: not an ASCII raw file of one point ({error})") from None
    if points != 1 or int(first[0]) != 0:
        raise SimulationError(f"{path}: {points} points, expected one operating point")
    voltages = {}
    for name, value in zip(names, values):
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            if not math.isfinite(value):
                raise SimulationError(f"{path}: {name} is {value}")
            voltages[name[2:-1]] = value
    if not voltages:
        raise SimulationError(f"{path}: no node voltages")
    return voltages


def read_measures(log_text, names):
    """Collect ``name = value`` lines from an ngspice log into a dict of floats.

    This is the form ngspice prints for ``.meas`` results and for ``echo`` or
    ``print`` of a scalar. Text after the value (such as ``at= ...``) is
    ignored. A name that is missing, reads ``failed`` or another non-number,
    or is printed twice with different values raises SimulationError.
    """
    values = {}
    for name in names:
        pattern = re.compile(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)", re.IGNORECASE | re.MULTILINE)
        found = pattern.findall(log_text)
        if not found:
            raise SimulationError(f"measure {name} is missing from the log")

        numbers = []
        for token in found:
            try:
                number = float(token)
            except ValueError:
                raise SimulationError(f"measure {name} is not a number: {token!r}") from None
            if not math.isfinite(number):
                raise SimulationError(f"measure {name} is not finite: {token!r}")
            numbers.append(number)

        first = numbers[0]
        for number in numbers[1:]:
            if not math.isclose(number, first, rel_tol=DUPLICATE_RELATIVE_TOLERANCE, abs_tol=0.0):
                raise SimulationError(f"measure {name} is printed with different values {found}")
        values[name] = first
    return values


def run_transients(decks, workdir, vectors, parallel, check=None):
    """Run named decks, ``parallel`` at a time, and read the named vectors each one wrote to ``name.txt``.

    ``check`` gets each log and may raise. A failed run cancels those not started. Returns a dict of
    name to (time, [vectors]).
    """
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {name: pool.submit(run_ngspice, text, workdir, name) for name, text in decks.items()}
        waves = {}
        try:
            for name, future in futures.items():
                log_text = future.result()
                if check is not None:
                    check(log_text)
                waves[name] = read_wrdata(Path(workdir) / f"{name}.txt", vectors)
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise
    return waves
