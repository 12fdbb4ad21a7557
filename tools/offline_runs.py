"""What a `signoff sim` run leaves behind, read for the tables of the runs outside CI."""

import math
import re
import statistics
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# "ac60 sf: f0_ghz=3.6, bw_mhz=60.032, ..." on success, a sentence otherwise
FIGURE_LIST = re.compile(r"\w+=[^,]*(, \w+=[^,]*)*")
FIGURE_LINE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(.*?)[ \t]*$", re.MULTILINE)
SWEEPS_LINE = re.compile(r"^sweeps = (\d+)$", re.MULTILINE)
CELLS_LINE = re.compile(r"^Not a sign-off\. (.*); runs in ", re.MULTILINE)
SEE_LOG = re.compile(r"; see \S+$")
BENCH_LOGS = ("command.log", "run.log")


class RunError(RuntimeError):
    """An input is missing, garbled or contradicts another, so no table can be written."""


@dataclass(frozen=True)
class Limit:
    row: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str

    def margin(self, value):
        """Distance inside the limit, negative outside."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def met(self, value):
        return self.margin(value) >= 0.0

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        return f"at most {self.maximum:g}{unit}"


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: {what} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None


def read_limits(path):
    """The rows of a limits file that have a bound, by name."""
    data = read_toml(path, "limits file")
    limits = {}
    for entry in data.get("spec", []):
        name, figure = entry.get("name"), entry.get("figure", "")
        bench, _, quantity = figure.partition(".")
        if not name or not bench or not quantity:
            raise RunError(f"{path}: row {name!r} has no figure of the form BENCH.NAME")
        if "min" not in entry and "max" not in entry:
            continue
        limits[name] = Limit(name, bench, quantity, entry.get("min"), entry.get("max"), entry.get("unit", ""))
    if not limits:
        raise RunError(f"{path}: no row with a bound")
    return limits


def read_corners(path):
    """The [[corner]] entries of a configuration, by name."""
    data = read_toml(path, "configuration")
    return {corner["name"]: corner for corner in data.get("corner", [])}


def worst(values, limit):
    """The ``(value, where)`` pair with the least margin to ``limit``, the first of equals."""
    values = list(values)
    if not values:
        raise ValueError(f"no values for {limit.row}")
    return min(values, key=lambda pair: limit.margin(pair[0]))


@dataclass(frozen=True)
class Spread:
    count: int
    minimum: float
    maximum: float
    mean: float
    deviation: float | None


def spread(values):
    """Least, greatest, mean and sample standard deviation (n - 1), which needs two values."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not finite")
    deviation = statistics.stdev(values) if len(values) > 1 else None
    return Spread(len(values), min(values), max(values), statistics.fmean(values), deviation)


def run_folder(label):
    """The folder that signoff gives a run, from its corner and sample words."""
    return re.sub(r"[^\w.+-]", "_", label)


def summary(printed, bench, label):
    """The line that signoff sim printed for one bench at one point, without its name, or None."""
    prefix = f"{bench} {label}: "
    found = [line[len(prefix):] for line in printed.splitlines() if line.startswith(prefix)]
    if len(found) > 1:
        raise RunError(f"signoff printed {len(found)} results for {bench} {label}")
    return found[0] if found else None


def succeeded(line):
    return FIGURE_LIST.fullmatch(line) is not None


def figures_from_log(text, names, source):
    """The figures ``names`` from the 'name = number' lines of a bench's log.

    A name that is missing, is not a finite number, or is printed twice with
    different values raises RunError. Other lines are left alone, because a
    log holds ngspice's own output and the benches' notes as well.
    """
    found = {}
    for name, token in FIGURE_LINE.findall(text):
        found.setdefault(name.lower(), []).append(token)

    figures = {}
    for name in names:
        tokens = found.get(name.lower())
        if not tokens:
            raise RunError(f"{source}: no line '{name} = number'")
        numbers = set()
        for token in tokens:
            try:
                number = float(token)
            except ValueError:
                raise RunError(f"{source}: {name} = {token} is not a number") from None
            if not math.isfinite(number):
                raise RunError(f"{source}: {name} = {token} is not finite")
            numbers.add(number)
        if len(numbers) > 1:
            raise RunError(f"{source}: {name} is printed with different values {tokens}")
        figures[name] = numbers.pop()
    return figures


def sweeps_from_log(text):
    """The last sweep count that a command bench printed, or None."""
    counts = SWEEPS_LINE.findall(text)
    return int(counts[-1]) if counts else None


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "nothing"


@dataclass
class Run:
    bench: str
    label: str
    figures: dict = field(default_factory=dict)
    reason: str = ""
    sweeps: int | None = None

    @property
    def failed(self):
        return bool(self.reason)


def bench_log(folder, bench, label):
    """The log of one run: command.log of a command bench, run.log of a deck, or None."""
    place = Path(folder) / "spec" / bench / run_folder(label)
    for name in BENCH_LOGS:
        if (place / name).is_file():
            return place / name
    return None


def read_run(printed, folder, bench, label, names):
    """One run from signoff's printed lines and the run's own log.

    signoff decides whether the run gave figures. Then the figures themselves
    are read from the log at full precision, and every one of ``names`` must
    be there.
    """
    line = summary(printed, bench, label)
    log = bench_log(folder, bench, label)
    log_text = log.read_text(errors="replace") if log else ""
    sweeps = sweeps_from_log(log_text)

    if line is None:
        return Run(bench, label, reason=f"signoff gave no result ({last_line(printed)})", sweeps=sweeps)
    if not succeeded(line):
        return Run(bench, label, reason=SEE_LOG.sub("", line), sweeps=sweeps)
    if log is None:
        raise RunError(f"signoff reports figures of {bench} {label}, but {folder} holds no log of it")
    return Run(bench, label, figures_from_log(log_text, names, str(log)), sweeps=sweeps)


def sample_failure(text):
    """Why a command bench gave no figures, from its own log."""
    for line in text.splitlines():
        if line.startswith("trim failed:"):
            return line
    return last_line(text)


def core_netlist(printed, cell="tank_core"):
    """'schematic' or 'extracted', from the netlist line that signoff sim prints last, or None without one.

    signoff names the cells that it simulated from their schematics. A cell
    with a layout is left out of that list, and when none is left the line
    says so in other words.
    """
    match = CELLS_LINE.search(printed)
    if match is None:
        return None
    words = match[1]
    if not words.startswith("Schematic of "):
        return "extracted"
    names = words[len("Schematic of "):].split(", ")
    if re.search(r" and \d+ more$", names[-1]):
        raise RunError(f"signoff shortened its list of schematic cells ({words}), so {cell} can't be told")
    return "schematic" if cell in names else "extracted"


def netlist_of_runs(printed_texts, cell="tank_core"):
    """The one netlist state that every run which printed one agrees on, with the line it came from."""
    states = {}
    for text in printed_texts:
        state = core_netlist(text, cell)
        if state is not None:
            states.setdefault(state, CELLS_LINE.search(text)[1])
    if not states:
        raise RunError(f"no run printed which netlists it simulated, so the state of {cell} is unknown")
    if len(states) > 1:
        raise RunError(f"the runs disagree on {cell}: {sorted(states)}")
    return next(iter(states.items()))


def core_words(state, line, cell="tank_core"):
    """How a page names the tank core's netlist, with signoff's line as the evidence."""
    if state == "schematic":
        return f"the tank core from its schematic (signoff printed \"{line}\")"
    return f"the tank core extracted from its layout (signoff printed \"{line}\", which leaves {cell} out)"


def paragraph(text):
    """A paragraph of reStructuredText, wrapped, with its blank line."""
    return textwrap.fill(text, 88, break_on_hyphens=False).split("\n") + [""]


def list_table(headings, rows):
    """A list-table whose first column names the row."""
    lines = [".. list-table::", "   :header-rows: 1", "   :stub-columns: 1", ""]
    for row in [headings, *rows]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines.extend(f"     - {entry}".rstrip() for entry in row[1:])
    return lines


def failed_runs_section(failed):
    """The 'Failed runs' section of a generated page, one item a run."""
    lines = ["Failed runs", "-----------", ""]
    if failed:
        for run in failed:
            sweeps = f", after {run.sweeps} sweeps" if run.sweeps is not None else ""
            lines.append(f"- ``{run.bench}`` at ``{run.label}``{sweeps}: {run.reason}")
        lines.append("")
    else:
        lines += paragraph("None. Every run gave all of its figures.")
    return lines
