#!/usr/bin/env python3
"""CTLE and slicer offset under mismatch"""
import argparse
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from catrx import offset, spice  # noqa: E402

CTLE_CODES = (0, 8, 15)
RECORD_CODE = 8
LEAVES = ["rx_term", "ctle_hf", "ctle_mf", "ctle_buf", "bias_gen", "slicer"]
TRIM_BITS = 7
TEST_CURRENT = 1e-6
VALUES = "chain_values.txt"

# the three other slicers and the route on each input
INPUT_LOAD_F = 60e-15
OUTPUT_LOAD_F = 10e-15
CLOCK_OHM = 200

# A visit to a trim is one transient from a fresh operating point, paused after each decision so that
# the inputs can be altered before it resumes. The kicks of the precharge move the trim gates and the
# precharge level over the first cycles, and the first two or three decisions after the operating point
# can be wrong within 1 mV of the trip point, so the first decision counted is the fourth. The first
# decision after the inputs change leans toward the one before it, which moved trip points by up to
# 0.8 mV, so a fine probe lets one cycle pass and counts the next; a coarse one counts the first.
WARM_CYCLES = 3
DECISION_COUNTED = 1
CLOCK_PERIOD = 1e-9
READ_AFTER = 0.55e-9
DECISION_STEP = 40e-12
VISIT_CYCLES = 400

# trip searches: first step, resolution and cycles let pass after each change of the inputs
FINE_SEARCH = (2e-3, 0.25e-3, 1)
TRIP0_SEARCH = (4e-3, 0.5e-3, 0)
END_SEARCH = (4e-3, 2e-3, 0)
END_GUESS_LSB = 1.8e-3
SEARCH_LIMIT = 0.6

# The slicer sees a code only through the common level of its inputs and vcms, which the codes hardly
# move, so codes whose levels lie this close share one set of decisions and trip points at each trim.
SHARED_LEVELS = 1e-3


def say(text):
    print(f"offset: {text}", flush=True)


def cpu_seconds():
    """CPU time of this process and the ngspice runs it has waited for."""
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(u.ru_utime + u.ru_stime for u in usage)


def mismatch_header(corner, seed):
    """Models of a corner with the kit's mismatch sections and one seed, as signoff writes a sample."""
    c = spice.conditions(corner)
    if c is None:
        raise offset.OffsetError(f"unknown corner {corner!r}")
    models = spice.MODELS
    return "\n".join([
        f"* {corner} sample {seed}",
        f".lib {models}/cornerMOSlv.lib mos_{c['mos']}_mismatch",
        f".lib {models}/cornerMOShv.lib mos_{c['mos']}_mismatch",
        f".lib {models}/cornerRES.lib res_{c['res']}_mismatch",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}_mismatch",
        f".lib {models}/cornerHBT.lib hbt_{c['hbt']}_mismatch",
        f".lib {models}/cornerDIO.lib dio_{c['dio']}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


def setup(args):
    """Header, leaf netlist, supply, run folder and label: signoff's, or written for a corner and seed."""
    if "SIGNOFF_NETLIST" in os.environ:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
            if key not in os.environ:
                raise offset.OffsetError(f"{key} is not set, though SIGNOFF_NETLIST is")
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        label = f"{os.environ.get('SIGNOFF_CORNER', '?')} sample {os.environ.get('SIGNOFF_SEED') or 'nominal'}"
        return header, netlist, float(os.environ["SIGNOFF_VDD"]), pathlib.Path(os.environ["SIGNOFF_DIR"]), label
    conditions = spice.conditions(args.corner)
    if conditions is None:
        raise offset.OffsetError(f"unknown corner {args.corner!r}")
    workdir = pathlib.Path(args.dir or ROOT / "build" / "offset" / args.corner / f"seed{args.seed}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(mismatch_header(args.corner, args.seed))
    sources = {leaf: ROOT / "blocks" / f"{leaf}.sp" for leaf in LEAVES}
    taken = "schematic"
    if args.ctle_hf:
        sources["ctle_hf"] = pathlib.Path(args.ctle_hf).resolve()
        taken = "ctle_hf extracted"
    for leaf, path in sources.items():
        if not path.is_file():
            raise offset.OffsetError(f"{leaf}: {path} is missing")
    # copy the leaves, so that both decks read the same text
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(f"* {leaf} from {path}\n" + path.read_text() + "\n" for leaf, path in sources.items()))
    return header, netlist, conditions["vdd"], workdir, f"{args.corner} sample {args.seed}, {taken}"


def expand(netlist):
    """Text of the leaf netlist with its includes read in, and of the ctle level."""
    text = ""
    for line in netlist.read_text().splitlines(keepends=True):
        words = line.split()
        if words and words[0].lower() == ".include":
            text += pathlib.Path(words[1].strip("'\"")).read_text()
        else:
            text += line
    return text + (ROOT / "blocks" / "levels" / "ctle.sp").read_text()


def trim_levels(code, vdd):
    """Trim line voltages of a signed code, magnitude bits first and the sign last."""
    if not -offset.TRIM_TOP <= code <= offset.TRIM_TOP:
        raise offset.OffsetError(f"trim {code} is outside +-{offset.TRIM_TOP}")
    magnitude = abs(code)
    return [vdd * ((magnitude >> bit) & 1) for bit in range(TRIM_BITS - 1)] + [vdd * (code < 0)]


# Method. A transient of the whole CTLE costs 2 to 3 CPU s a nanosecond, so the chain is solved at DC
# only and the slicer decides on bench sources. The chain deck holds the slicer, bias_gen, rx_term
# and the ctle level in cal, and solves the operating point at CTLE codes 0, 8 and 15, with the
# differential output resistance and that of vcms from a 1 uA test current. The slicer deck holds
# the same slicer and bias_gen, the slicer's inputs on sources at the CTLE's output levels through
# half that resistance a side, and vcms and the other bias_gen outputs on sources at their levels.
# ngspice draws mismatch per instance in netlist order, so the slicer and then bias_gen come first in
# both decks and draw the same values. Every run compares each drawn parameter of the slicer's MOSFETs
# between the two decks, and fails when they differ.
# The calibration is that of logic/rtl/offset_cal.sv, run for the three codes side by side. A decision
# is one clock cycle of a visit to its trim, and one counted decision stands for the majority of 256,
# because decisions carry no noise in ngspice. Trim 0 and the end trims get their trip points while
# the search visits them, and each code's two final ends get theirs by bisection of the input.
# The logic keeps the end whose ones count lies nearer half. Without noise both ends give full counts,
# so the tie rule would keep the lower trim and leave up to a whole step. The slicer's and the CTLE's
# noise (about 1 and 2.8 mV rms) grade the counts, and the end whose trip point lies nearer the target
# counts nearer half, so the bench keeps that end and measures the residual there.
class Bench:
    def __init__(self, header, netlist, vdd, workdir):
        self.header, self.netlist, self.vdd, self.workdir = header, netlist, vdd, workdir
        self.table = offset.subckts(expand(netlist))
        self.devices = offset.mos_devices(self.table, "slicer", "xslicer")
        if not self.devices:
            raise offset.OffsetError("the slicer holds no MOSFET")
        self.levels = {}
        self.decisions = {}
        self.session = None
        self.shared = {}
        self.code = None
        self.trim = None
        self.cycle = 0
        self.count = 0
        self.visits = 0
        self.cycles = 0

    def preamble(self, title):
        return (f"* {title}\n.include {self.header}\n.include {self.netlist}\n"
                f".include {ROOT / 'blocks' / 'levels' / 'ctle.sp'}\nvdd vdd 0 {self.vdd}\n"
                "ibias 0 ibias 50u\nrbias ibias 0 1meg\ncbias ibias 0 1p\n")

    def front(self, slicer_nodes):
        """The slicer first and bias_gen second, so that both draw the same mismatch in either deck."""
        nodes = {"clk": "clk", "q": "q", "qb": "qb", "vcms": "vcms", "vdd": "vdd", "vss": "0"}
        nodes.update({f"trim{bit}": f"t{bit}" for bit in range(TRIM_BITS)})
        nodes.update(slicer_nodes)
        text = offset.instance("xslicer", "slicer", self.table, nodes)
        bias = {"ibias": "ibias", "ibn0": "ib_hf", "ibn1": "ib_mf", "ibn2": "ib_buf", "vdd": "vdd", "vss": "0"}
        return text + offset.instance("xbias", "bias_gen", self.table, bias)

    # chain at DC

    def chain_deck(self):
        deck = self.preamble("offset bench: CTLE and slicer operating point in cal")
        deck += ".option klu noopiter\n"
        deck += self.front({"inp": "outp", "inn": "outn"})
        deck += offset.instance("xterm", "rx_term", self.table,
                                {"inp": "inp", "inn": "inn", "vcm": "vcm", "vdd": "vdd", "vss": "0"})
        ctle = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "cal": "cal", "vcm": "vcm", "vcms": "vcms",
                "ib_hf": "ib_hf", "ib_mf": "ib_mf", "ib_buf": "ib_buf", "vdd": "vdd", "vss": "0"}
        ctle.update({f"en{i}": f"en{i}" for i in range(15)})
        deck += offset.instance("xctle", "ctle", self.table, ctle)
        deck += "vclk clk 0 0\n" + "".join(f"vt{bit} t{bit} 0 0\n" for bit in range(TRIM_BITS))
        deck += f"vcal cal 0 {self.vdd}\n" + "".join(f"ven{i} en{i} 0 0\n" for i in range(15))

        # test currents: differential into the outputs at tst = 1, into vcms at tst = 2
        deck += ("vtst tst 0 0\n"
                 f"bdiff outn outp i = {TEST_CURRENT} * (v(tst) > 0.5) * (v(tst) < 1.5)\n"
                 f"bcms 0 vcms i = {TEST_CURRENT} * (v(tst) > 1.5)\n")
        deck += ".control\n"
        for code in CTLE_CODES:
            deck += "".join(f"alter ven{i} dc = {self.vdd if i < code else 0}\n" for i in range(15))
            deck += "dc vtst 0 2 1\n"
            for node in ("outp", "outn", "vcms", "ib_hf", "ib_mf", "ib_buf"):
                deck += f"let c{code}_{node} = v({node})[0]\nprint c{code}_{node} >> {VALUES}\n"
            deck += (f"let c{code}_rdiff = (v(outp)[1] - v(outn)[1] - v(outp)[0] + v(outn)[0]) / {TEST_CURRENT}\n"
                     f"let c{code}_rcms = (v(vcms)[2] - v(vcms)[0]) / {TEST_CURRENT}\n"
                     f"print c{code}_rdiff >> {VALUES}\nprint c{code}_rcms >> {VALUES}\n")
            if code == CTLE_CODES[0]:
                deck += offset.drawn_lines(self.devices, VALUES)
            deck += "destroy all\n"
        deck += "quit\n.endc\n.end\n"
        return deck

    def solve_chain(self):
        # ngspice's notes on stderr can split the lines of its log, so the values go to a file
        values_path = self.workdir / VALUES
        values_path.unlink(missing_ok=True)
        spice.run(self.chain_deck(), self.workdir, "chain")
        if not values_path.is_file():
            raise offset.OffsetError(f"the chain deck wrote no {values_path}")
        text = values_path.read_text()
        names = [f"c{code}_{part}" for code in CTLE_CODES
                 for part in ("outp", "outn", "vcms", "ib_hf", "ib_mf", "ib_buf", "rdiff", "rcms")]
        values = offset.read_values(text, names)
        for code in CTLE_CODES:
            level = {part: values[f"c{code}_{part}"] for part in
                     ("outp", "outn", "vcms", "ib_hf", "ib_mf", "ib_buf", "rdiff", "rcms")}
            if not 1 < level["rdiff"] < 1e5 or not 0 < level["rcms"] < 1e6:
                raise offset.OffsetError(f"code {code}: output resistance {level['rdiff']:.4g} ohm or vcms "
                                         f"resistance {level['rcms']:.4g} ohm is not plausible")
            level["diff"] = level["outp"] - level["outn"]
            level["common"] = (level["outp"] + level["outn"]) / 2
            self.levels[code] = level
            say(f"code {code:2d}: CTLE output offset {level['diff'] * 1e3:+8.3f} mV at {level['common']:.4f} V, "
                f"{level['rdiff']:.0f} ohm differential, vcms {level['vcms']:.4f} V")
        # codes whose levels differ by less than the tolerance share the record code's decisions
        record = self.levels[RECORD_CODE]
        for code, level in self.levels.items():
            apart = max(abs(level["common"] - record["common"]), abs(level["vcms"] - record["vcms"]))
            self.shared[code] = RECORD_CODE if apart < SHARED_LEVELS else code
        return text

    # slicer decisions

    def slicer_deck(self):
        level = self.levels[RECORD_CODE]
        deck = self.preamble("offset bench: slicer decisions on the CTLE's levels")
        deck += ".option noinit\n"
        deck += self.front({"inp": "inp", "inn": "inn"})
        deck += (f"vhf ib_hf 0 {level['ib_hf']:.10g}\nvmf ib_mf 0 {level['ib_mf']:.10g}\n"
                 f"vbuf ib_buf 0 {level['ib_buf']:.10g}\n"
                 f"vcmsd vcmsd 0 {level['vcms']:.10g}\nrcms vcmsd vcms {level['rcms']:.6g}\n"
                 f"vsp sp 0 {level['outp']:.10g}\nvsn sn 0 {level['outn']:.10g}\n"
                 f"rsp sp inp {level['rdiff'] / 2:.6g}\nrsn sn inn {level['rdiff'] / 2:.6g}\n"
                 f"cinp inp 0 {INPUT_LOAD_F:.3g}\ncinn inn 0 {INPUT_LOAD_F:.3g}\n"
                 f"vclk clks 0 pulse(0 {self.vdd} 50p 50p 50p 450p 1n)\nrclk clks clk {CLOCK_OHM}\n"
                 f"cq q 0 {OUTPUT_LOAD_F:.3g}\ncqb qb 0 {OUTPUT_LOAD_F:.3g}\n")
        deck += "".join(f"vt{bit} t{bit} 0 0\n" for bit in range(TRIM_BITS))
        return deck + ".end\n"

    def open_session(self, chain_text):
        path = self.workdir / "slicer.sp"
        path.write_text(self.slicer_deck())
        (self.workdir / ".spiceinit").write_text(spice.spiceinit())
        self.session = offset.Session(path.name, self.workdir, "slicer")
        self.code, self.trim = RECORD_CODE, None

        # the same draws, and the same trim bias, as in the chain deck
        text = self.session.command("op\n" + offset.drawn_lines(self.devices) + "destroy all")
        checked = offset.same_draws(chain_text, text, self.devices)
        say(f"slicer draws the same in both decks ({checked} parameters of {len(self.devices)} MOSFETs)")

    def levels_lines(self, code):
        level = self.levels[code]
        return [f"alter vhf dc = {level['ib_hf']:.10g}", f"alter vmf dc = {level['ib_mf']:.10g}",
                f"alter vbuf dc = {level['ib_buf']:.10g}", f"alter vcmsd dc = {level['vcms']:.10g}"]

    def input_lines(self, code, vdiff):
        common = self.levels[code]["common"]
        return [f"alter vsp dc = {common + vdiff / 2:.10g}", f"alter vsn dc = {common - vdiff / 2:.10g}"]

    def read_decision(self, cycle):
        name = f"dq{self.count}"
        text = self.session.command(f"meas tran {name} find split at={cycle * CLOCK_PERIOD + READ_AFTER:.6g}")
        self.count += 1
        return int(offset.read_values(text, [name])[name] > 0)

    def decide(self, trim, code, vdiff, settle=1):
        """Ones among the counted decisions at a trim, on a CTLE code's levels, with vdiff across the inputs.

        The trim's visit goes on where it is open; otherwise a new one starts from the operating point.
        """
        code = self.shared[code]
        known = self.decisions.setdefault((trim, code), {})
        if vdiff in known:
            return known[vdiff]

        # take the answer from decisions above and below, as the trip search does
        below, above = self.bracket(trim, code)
        if below is not None and vdiff <= below:
            return 0
        if above is not None and vdiff >= above:
            return DECISION_COUNTED
        lines = []
        if code != self.code:
            lines += self.levels_lines(code)
            self.code = code
        lines += self.input_lines(code, vdiff)
        if trim != self.trim or self.cycle + settle + 1 >= VISIT_CYCLES:
            lines = ["destroy all"] + [f"alter vt{bit} dc = {value}"
                                       for bit, value in enumerate(trim_levels(trim, self.vdd))] + lines
            self.trim, self.cycle = trim, WARM_CYCLES
            self.cycles += WARM_CYCLES + 1
            stop = self.cycle * CLOCK_PERIOD + READ_AFTER + DECISION_STEP
            lines += ["delete all", f"stop when time > {stop:.6g}",
                      f"tran {DECISION_STEP:.3g} {VISIT_CYCLES * CLOCK_PERIOD:.4g} 0 {DECISION_STEP:.3g}",
                      "let split = v(q) - v(qb)"]
            self.visits += 1
        else:
            self.cycle += settle + 1
            self.cycles += settle + 1
            stop = self.cycle * CLOCK_PERIOD + READ_AFTER + DECISION_STEP
            lines += ["delete all", f"stop when time > {stop:.6g}", "resume", "let split = v(q) - v(qb)"]
        self.session.command("\n".join(lines))
        known[vdiff] = self.read_decision(self.cycle)
        return known[vdiff]

    def bracket(self, trim, code):
        known = self.decisions.get((trim, self.shared.get(code, code)), {})
        zeros = [v for v, ones in known.items() if ones <= DECISION_COUNTED / 2]
        ones = [v for v, ones in known.items() if ones > DECISION_COUNTED / 2]
        return (max(zeros) if zeros else None), (min(ones) if ones else None)

    def trip(self, trim, code, search, centre):
        """Trip point at a trim, searched out from the decisions already taken there, or else from centre."""
        width, resolution, settle = search
        below, above = self.bracket(trim, code)
        value, _ = offset.find_trip(lambda v: self.decide(trim, code, v, settle) > DECISION_COUNTED / 2,
                                    centre, width, resolution, below, above, SEARCH_LIMIT)
        return value

    def trip_from(self, trim, code, search, centre):
        """Trip point at a trim, the first decision taken at centre."""
        width, resolution, settle = search
        majority = lambda v: self.decide(trim, code, v, settle) > DECISION_COUNTED / 2
        if majority(centre):
            below, above = self.bracket(trim, code)[0], centre
        else:
            below, above = centre, self.bracket(trim, code)[1]
        value, _ = offset.find_trip(majority, centre, width, resolution, below, above, SEARCH_LIMIT)
        return value

    def record_trip(self, trim, target):
        """Trip point at trim 0 or an end trim; an end trim's search starts a nominal LSB a step from the target."""
        if trim == 0:
            return self.trip(0, RECORD_CODE, TRIP0_SEARCH, target)
        below, above = self.bracket(trim, RECORD_CODE)
        guess = target + trim * END_GUESS_LSB
        if below is not None and guess <= below or above is not None and guess >= above:
            return self.trip(trim, RECORD_CODE, END_SEARCH, target)
        return self.trip_from(trim, RECORD_CODE, END_SEARCH, guess)

    def run(self):
        targets = {code: self.levels[code]["diff"] for code in CTLE_CODES}
        searches = {code: offset.TrimSearch(DECISION_COUNTED) for code in CTLE_CODES}
        records = {}

        # calibrate the codes side by side, so that codes at the same trim share a visit
        while pending := {code: search.next_trim() for code, search in searches.items()
                          if search.next_trim() is not None}:
            order = sorted(pending, key=lambda code: (pending[code] != self.trim, pending[code], code))
            for code in order:
                trim = pending[code]
                searches[code].record(self.decide(trim, code, targets[code]))

                # the last trim of a search is one final end, and its visit is open
                if searches[code].next_trim() is None and not searches[code].beyond:
                    self.trip(trim, code, FINE_SEARCH, targets[code])

                # take the end trims and trim 0 for the record while their visits are open
                if code == order[-1] or pending[order[order.index(code) + 1]] != trim:
                    if trim in (-offset.TRIM_TOP, offset.TRIM_TOP, 0) and trim not in records:
                        records[trim] = self.record_trip(trim, targets[RECORD_CODE])

        # the record trims that no search reached, where every code is beyond range
        for trim in (0, -offset.TRIM_TOP, offset.TRIM_TOP):
            if trim not in records:
                records[trim] = self.record_trip(trim, targets[RECORD_CODE])

        # trip points at both final ends, starting with the trim whose visit is open
        results = {}
        ends = sorted({(trim, code) for code, search in searches.items() if not search.beyond
                       for trim in (search.low, search.high)}, key=lambda item: (item[0] != self.trim, item))
        trips = {(trim, code): self.trip(trim, code, FINE_SEARCH, targets[code]) for trim, code in ends}
        for code, search in searches.items():
            calibration = search.result()
            result = {"trim": calibration.code, "beyond": calibration.beyond, "offset_v": targets[code] - records[0]}
            if calibration.beyond:
                say(f"code {code:2d}: beyond the trim range, both end trims give a majority of "
                    f"{'ones' if calibration.steps[0][1] > DECISION_COUNTED / 2 else 'zeros'}")
            else:
                low_trip, high_trip = trips[(search.low, code)], trips[(search.high, code)]
                result["trim"], result["residual_v"] = offset.nearer_end(targets[code], search.low, low_trip,
                                                                         search.high, high_trip)
                result["step_v"] = abs(high_trip - low_trip)
                say(f"code {code:2d}: ends {search.low:+3d} and {search.high:+3d} trip at {low_trip * 1e3:+.3f} and "
                    f"{high_trip * 1e3:+.3f} mV, kept {result['trim']:+3d} (the logic's tie rule keeps "
                    f"{calibration.code:+3d}), residual {result['residual_v'] * 1e3:+.3f} mV")
            results[code] = result
        return results, records[0], (records[-offset.TRIM_TOP], records[offset.TRIM_TOP])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner or crossing for a run outside signoff")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed for a run outside signoff")
    parser.add_argument("--dir", help="run folder for a run outside signoff")
    parser.add_argument("--ctle-hf", help="extracted ctle_hf netlist in place of its schematic, outside signoff")
    args = parser.parse_args()

    header, netlist, vdd, workdir, label = setup(args)
    workdir.mkdir(parents=True, exist_ok=True)
    say(f"{label} in {workdir}")
    bench = Bench(header, netlist, vdd, workdir)
    try:
        chain_text = bench.solve_chain()
        say(f"chain solved at {len(CTLE_CODES)} codes, {cpu_seconds():.1f} CPU s so far")
        bench.open_session(chain_text)
        results, trip0, ends = bench.run()
    finally:
        if bench.session:
            bench.session.close()

    figures = offset.summary(results)
    figures["trip_code0_mv"] = 1e3 * trip0
    figures["trip_low_mv"] = 1e3 * ends[0]
    figures["trip_high_mv"] = 1e3 * ends[1]
    figures["lsb_mv"] = 1e3 * (ends[1] - ends[0]) / (2 * offset.TRIM_TOP)
    figures["range_margin_mv"] = 1e3 * min(min(result["offset_v"] + trip0 - ends[0], ends[1] - trip0 - result["offset_v"])
                                           for result in results.values())
    figures["decisions"] = bench.count
    figures["visits"] = bench.visits
    figures["cycles"] = bench.cycles
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (offset.OffsetError, RuntimeError, OSError, ValueError) as error:
        print(f"offset: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
