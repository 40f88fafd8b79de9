"""Slicer offset calibration and trip-point search"""
import dataclasses
import math
import pathlib
import re
import subprocess

from catrx import spice

TRIM_TOP = 63
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
DRAWN = ("delvto", "factuo")

# ngspice prints these and goes on, so a session stops on them
SESSION_FAILURE = re.compile(r"^\s*(Error|error)\b|simulation\(s\) aborted|Timestep too small|"
                             r"not available or has zero length|no such vector", re.MULTILINE)

# A transient paused by a stop condition also reports through doAnalyses, with the text of the last error
# met on its way (a first operating point iteration that gmin stepping then solved), so such a report
# passes only beside the note of the pause.
ANALYSIS_REPORT = re.compile(r"doAnalyses:.*")
PAUSED = "simulation interrupted"


class OffsetError(RuntimeError):
    pass


@dataclasses.dataclass
class Calibration:
    code: int
    beyond: bool
    low: int
    high: int
    steps: list


class TrimSearch:
    """Trim search of logic/rtl/offset_cal.sv for one slicer, one step at a time.

    The two end codes come first; the same majority at both means the offset is beyond the trim range.
    Otherwise the span is halved keeping opposite majorities at its ends. next_trim() gives the trim
    to decide at, or None when the search is over; record() takes the ones among count decisions there.
    """

    def __init__(self, count=1, top=TRIM_TOP):
        self.count, self.top = count, top
        self.low, self.high = -top, top
        self.low_ones = self.high_ones = None
        self.beyond = False
        self.steps = []

    def next_trim(self):
        if self.low_ones is None:
            return self.low
        if self.high_ones is None:
            return self.high
        if self.beyond or self.high - self.low <= 1:
            return None
        return self.low + (self.high - self.low) // 2

    def record(self, ones):
        trim = self.next_trim()
        if trim is None:
            raise OffsetError("the trim search is over")
        if isinstance(ones, bool) or not isinstance(ones, int) or not 0 <= ones <= self.count:
            raise OffsetError(f"decision at trim {trim} gave {ones!r}, not a count of ones from 0 to {self.count}")
        self.steps.append((trim, ones))
        half = self.count / 2
        if self.low_ones is None:
            self.low_ones = ones
        elif self.high_ones is None:
            self.high_ones = ones
            self.beyond = (self.low_ones > half) == (ones > half)
        elif (ones > half) == (self.low_ones > half):
            self.low, self.low_ones = trim, ones
        else:
            self.high, self.high_ones = trim, ones

    def result(self):
        """Final ends, with the logic's own choice: the ones count nearer half, the lower trim on a tie."""
        if self.next_trim() is not None:
            raise OffsetError("the trim search has not ended")
        half = self.count / 2
        code = self.high if abs(self.high_ones - half) < abs(self.low_ones - half) else self.low
        return Calibration(code=code, beyond=self.beyond, low=self.low, high=self.high, steps=self.steps)


def calibrate(decide, count=1, top=TRIM_TOP):
    """Run a TrimSearch to its end; decide(trim) returns the ones among count decisions at that trim."""
    search = TrimSearch(count, top)
    while (trim := search.next_trim()) is not None:
        search.record(decide(trim))
    return search.result()


def nearer_end(target, low_trim, low_trip, high_trim, high_trip):
    """Trim of the final end whose trip point lies nearer the target, and the residual left there.

    The two ends of a finished search give opposite majorities at the target, so their trip points
    must lie on either side of it. A noisy majority counts nearer half at the end whose trip point is
    nearer, and the logic keeps that end. An exact tie keeps the lower trim, as the logic does.
    """
    values = (target, low_trip, high_trip)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise OffsetError(f"target and trip points {values!r} are not all finite numbers")
    if not min(low_trip, high_trip) < target < max(low_trip, high_trip):
        raise OffsetError(f"the target {target * 1e3:.3f} mV does not lie between the trip points "
                          f"{low_trip * 1e3:.3f} mV at trim {low_trim} and {high_trip * 1e3:.3f} mV at trim {high_trim}")
    low_distance, high_distance = abs(target - low_trip), abs(target - high_trip)
    if high_distance < low_distance:
        return high_trim, target - high_trip
    return low_trim, target - low_trip


def find_trip(decide, centre, width, resolution, below=None, above=None, limit=0.5):
    """Differential input at which one trim's decisions turn from zeros to ones, by bisection.

    decide(volts) is True for a majority of ones. below and above are inputs already known to give
    zeros and ones; with neither, the first decision is taken at centre. A side that is not known is
    searched outward in steps that start at width and double, up to limit volts from the known side.
    Returns the trip point and the half width of the last bracket.
    """
    if resolution <= 0 or width <= 0:
        raise OffsetError(f"trip search with width {width} and resolution {resolution} can't end")
    if below is None and above is None:
        if decide(centre):
            above = centre
        else:
            below = centre
    start = above if below is None else below
    while below is None:
        probe = above - width
        if start - probe > limit:
            raise OffsetError(f"no zeros within {limit * 1e3:.0f} mV below {start * 1e3:.2f} mV")
        if decide(probe):
            above = probe
            width *= 2
        else:
            below = probe
    while above is None:
        probe = below + width
        if probe - start > limit:
            raise OffsetError(f"no ones within {limit * 1e3:.0f} mV above {start * 1e3:.2f} mV")
        if decide(probe):
            above = probe
        else:
            below = probe
            width *= 2
    if above <= below:
        raise OffsetError(f"ones at {above * 1e3:.3f} mV lie below zeros at {below * 1e3:.3f} mV")
    while above - below > 2 * resolution:
        middle = (below + above) / 2
        if decide(middle):
            above = middle
        else:
            below = middle
    return (below + above) / 2, (above - below) / 2


def summary(results):
    """Figures of one sample from per-code results.

    results maps a CTLE code to a dict with offset_v, residual_v, trim and beyond, and step_v, the step
    between the two final ends. The residual is the largest absolute one over the codes that calibrate,
    in volts and in steps, and is left out when none does.
    """
    if not results:
        raise OffsetError("no CTLE code was measured")
    figures = {"beyond_range": int(any(result["beyond"] for result in results.values()))}
    inside = [result for result in results.values() if not result["beyond"]]
    if inside:
        figures["residual_mv"] = 1e3 * max(abs(result["residual_v"]) for result in inside)
        if all("step_v" in result for result in inside):
            figures["residual_lsb"] = max(abs(result["residual_v"]) / result["step_v"] for result in inside)
    for code, result in sorted(results.items()):
        figures[f"offset_code{code}_mv"] = 1e3 * result["offset_v"]
        figures[f"trim_code{code}"] = result["trim"]
        figures[f"beyond_code{code}"] = int(result["beyond"])
        if not result["beyond"]:
            figures[f"residual_code{code}_mv"] = 1e3 * result["residual_v"]
    return figures


def read_values(text, names):
    """Values printed as 'name = number'; a missing, repeated-and-garbled or non-finite one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise OffsetError(f"ngspice printed no {name}")
        if not re.fullmatch(NUMBER, found[-1]):
            raise OffsetError(f"{name} printed as {found[-1]!r}, not a number")
        values[name] = float(found[-1])
        if not math.isfinite(values[name]):
            raise OffsetError(f"{name} is {values[name]}")
    return values


# netlist reading

def subckts(text):
    """Ports and instances (name, cell) of every subcircuit in a netlist."""
    found = {}
    current = None
    for line in spice.logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1].lower()
            found[current] = {"ports": [t.lower() for t in tokens[2:] if "=" not in t], "instances": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            cell = [t for t in tokens[1:] if "=" not in t][-1].lower()
            found[current]["instances"].append((keyword, cell))
    return found


def instance(name, cell, table, nodes):
    """Instance line with each port's node picked by name; a port without a node fails."""
    if cell not in table:
        raise OffsetError(f"subcircuit {cell} is not in the netlist")
    ports = table[cell]["ports"]
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise OffsetError(f"{cell}: no node for port(s) {', '.join(missing)}")
    return f"{name} " + " ".join(nodes[port] for port in ports) + f" {cell}\n"


def mos_devices(table, cell, path):
    """ngspice names of every MOSFET inside an instance path of cell, in netlist order."""
    devices = []
    for name, child in table[cell]["instances"]:
        if child in MOS_MODELS:
            devices.append(f"n.{path}.{name}.n{child}")
        elif child in table:
            devices.extend(mos_devices(table, child, f"{path}.{name}"))
    return devices


def drawn_lines(devices, path=None):
    """Control lines that print every drawn mismatch parameter of the devices, to a file if named."""
    to = f" >> {path}" if path else ""
    return "".join(f"print @{device}[{parameter}]{to}\n" for device in devices for parameter in DRAWN)


def same_draws(first, second, devices):
    """Fail unless both runs print the same drawn parameters for every device."""
    names = [f"@{device}[{parameter}]" for device in devices for parameter in DRAWN]
    one, two = read_values(first, names), read_values(second, names)
    for name in names:
        if not math.isclose(one[name], two[name], rel_tol=1e-9, abs_tol=1e-15):
            raise OffsetError(f"the slicer drew other mismatch in the two decks: {name} is {one[name]:.10g} "
                              f"and {two[name]:.10g}")
    return len(names)


# ngspice kept open on a pipe

class Session:
    """One ngspice process that loads a deck and then takes commands one batch at a time.

    ngspice writes its notes on stderr with no buffering, and they would land inside the lines of the
    buffered stdout, so stderr goes to a file of its own and both are checked after each command.
    """

    def __init__(self, deck, workdir, name):
        self.workdir = pathlib.Path(workdir)
        self.log = open(self.workdir / f"{name}.log", "w")
        self.notes_path = self.workdir / f"{name}.stderr"
        self.notes = open(self.notes_path, "w")
        self.read_to = 0
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.workdir, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=self.notes)
        self.command("")

    def command(self, lines):
        """Run control lines and return what ngspice printed; an error or an early exit fails."""
        self.count += 1
        marker = f"@@done {self.count}@@"
        try:
            self.process.stdin.write(f"{lines}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise OffsetError(f"ngspice exited; see {self.log.name}") from None
        out = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            out.append(line)
        else:
            self.log.write("".join(out))
            raise OffsetError(f"ngspice exited; see {self.log.name} and {self.notes_path}")
        text = "".join(out)
        self.log.write(text)
        with open(self.notes_path) as notes:
            notes.seek(self.read_to)
            added = notes.read()
            self.read_to = notes.tell()
        both = text + added
        found = SESSION_FAILURE.search(both) or (PAUSED not in both and ANALYSIS_REPORT.search(both))
        if found:
            raise OffsetError(f"ngspice failed: {found.group(0)!r}; see {self.log.name} and {self.notes_path}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
        self.notes.close()
