"""rx_logic against the link model"""
import numpy as np

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import link_eye
import regmap
from harness import SLICERS, LogicBench, code_distance, pi_code, pi_lines, trim_value
from model import tables
from model.link import LinkModel

LSB_MV = 1.6
EYE_MARGIN_V = 6e-3
CAL_WORDS = 2048
SEARCH_WORDS = 60000
LOCK_WORDS = 4096
SEARCH_LOCK_TIMEOUT = 1024
PPM_CODES_PER_WORD = 200e-6 * 16 * 32
CAL_WATCHDOG_WORDS = 2048
SEARCH_WATCHDOG_WORDS = 1 << 23

# The trims reach +-63 x 1.6 mV = +-100.8 mV
BEYOND_MV = 130.0

# CTLE code 6 opens the widest eye of this set, by five codes over its neighbours
SEARCH_TABLE = dict(best_code=6, isi_per_code=0.3, edge_sigma_s=0.4 * 500e-12, tail=0.12, tail_ui=3.0,
                    precursor=0.0, lsb_v=LSB_MV * 1e-3)
PLAIN_TABLE = dict(best_code=8, lsb_v=LSB_MV * 1e-3)

# Code 0 opens the widest eye and code 1 the next, four codes ahead of code 2
SKIP_TABLE = dict(SEARCH_TABLE, best_code=0, isi_per_code=0.25)

# A long tail closes the eye at every code by more than 200 mV
CLOSED_TABLE = dict(SEARCH_TABLE, tail=0.6)

# status_o summary bits
STATUS_CAL_RANGE = 1 << 4
STATUS_SEARCH_FAIL = 1 << 5
STATUS_TIMEOUT = 1 << 6
STATUS_LOCK_LOST = 1 << 7

_table_cache = {}


def table_set(**settings):
    key = tuple(sorted(settings.items()))
    if key not in _table_cache:
        _table_cache[key] = tables.synthetic(**settings)
    return _table_cache[key]


def model(table, seed, **options):
    return LinkModel(table_set(**table), seed=seed, **options)


def check_trims(log, trims, offsets_mv):
    for name, offset in offsets_mv.items():
        error = trims[name] * LSB_MV - offset
        log.info("%s: offset %+.1f mV, trim %+d (%+.1f mV), error %+.2f LSB",
                 name, offset, trims[name], trims[name] * LSB_MV, error / LSB_MV)
        assert abs(error) <= LSB_MV, f"{name} trim {trims[name]} is {error:+.2f} mV from the offset {offset} mV"


def unsigned(handle):
    value = handle.value
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def unwrap(codes):
    steps = [code_distance(a, b) for a, b in zip(codes, codes[1:])]
    return np.concatenate(([0], np.cumsum(steps))) + codes[0]


# Every test is also bounded in simulated time, so a stopped clk125 can't hang the run.
@cocotb.test(timeout_time=100, timeout_unit="us")
async def test_reset(dut):
    """Every output is defined in reset and the lane starts at its reset codes."""
    bench = LogicBench(dut, model(PLAIN_TABLE, seed=1))
    dut.rst_ni.value = 0
    dut.half_word_i.value = 0
    dut.reg_addr_i.value = 0
    dut.reg_wdata_i.value = 0
    dut.reg_we_i.value = 0
    await Timer(1, unit="ns")

    # check the asynchronous reset before any clock edge
    outputs = ["ctle_en_o", "ctle_cal_o", "trim_d0_o", "trim_d1_o", "trim_e0_o", "trim_e1_o",
               "pi_d_sa_o", "pi_d_sb_o", "pi_d_w_o", "pi_e_sa_o", "pi_e_sb_o", "pi_e_w_o",
               "word_o", "clk125_o", "phase_code_o", "status_o", "reg_rdata_o"]
    unknown = [name for name in outputs if not getattr(dut, name).value.is_resolvable]
    assert not unknown, f"unknown in reset: {', '.join(unknown)}"
    expected = {"ctle_en_o": 0, "ctle_cal_o": 0, "trim_d0_o": 0, "trim_d1_o": 0, "trim_e0_o": 0,
                "trim_e1_o": 0, "pi_d_sa_o": 0, "pi_d_sb_o": 0, "pi_d_w_o": 0,
                "pi_e_sa_o": 1, "pi_e_sb_o": 0, "pi_e_w_o": 0xFFFF}
    for name, value in expected.items():
        assert unsigned(getattr(dut, name)) == value, f"{name} = {getattr(dut, name).value} in reset"
    dut._log.info("reset values hold before the first clock")

    # release and run with the model in the loop
    await bench.power_up()
    await bench.run_words(100)
    unknown = [name for name in outputs if not getattr(dut, name).value.is_resolvable]
    assert not unknown, f"unknown after reset: {', '.join(unknown)}"
    assert bench.state() == regmap.WAIT, f"state {bench.state()} after reset, expected WAIT"
    assert await bench.bus.read(regmap.ID) == regmap.ID_VALUE
    assert dut.ctle_cal_o.value == 0
    assert pi_code(unsigned(dut.pi_d_sa_o), unsigned(dut.pi_d_sb_o), bin(unsigned(dut.pi_d_w_o)).count("1")) == 0
    assert pi_code(unsigned(dut.pi_e_sa_o), unsigned(dut.pi_e_sb_o), bin(unsigned(dut.pi_e_w_o)).count("1")) == 16
    bench.check_walk()


@cocotb.test(timeout_time=1200, timeout_unit="us")
async def test_wait_length(dut):
    """The WAIT state lasts the reset length (at least 1 ms) and then a programmed one."""
    bench = LogicBench(dut)
    await bench.power_up()

    reset_length = await bench.bus.read(regmap.WAIT_LENGTH)
    reset_words = reset_length * regmap.WAIT_UNIT_WORDS
    dut._log.info("wait length reset value %d (%d words, %.3f ms)", reset_length, reset_words,
                  reset_words * 8e-6)
    assert reset_length == regmap.WAIT_LENGTH_RESET
    assert reset_words * 8e-9 >= 1e-3, "WAIT is shorter than 1 ms"

    async def wait_words(expected):
        # Skip most of a long wait in one go, then count word by word.
        await bench.bus.write(regmap.CTRL, regmap.RESTART)
        await bench.run_to_state(regmap.RESET, 8, poll_words=1)
        skip = max(expected - 16, 0)
        await bench.run_words(1 + skip)
        assert bench.state() == regmap.WAIT, f"state {bench.state()} after {skip} words of WAIT"
        taken = skip + 1
        while True:
            await bench.run_words(1)
            if bench.state() != regmap.WAIT:
                break
            taken += 1
            assert taken <= expected + 64, "WAIT does not end"
        assert bench.state() == regmap.CTLE_SEARCH, f"WAIT left to state {bench.state()}"
        return taken

    # count from a restart, so the register accesses above do not blur the count
    counted = await wait_words(reset_words + 1)
    dut._log.info("WAIT lasted %d words at the reset value", counted)
    assert counted == reset_words + 1, f"WAIT lasted {counted} words, expected {reset_words + 1}"

    await bench.bus.write(regmap.WAIT_LENGTH, 5)
    counted = await wait_words(5 * regmap.WAIT_UNIT_WORDS + 1)
    dut._log.info("WAIT lasted %d words at length 5", counted)
    assert counted == 5 * regmap.WAIT_UNIT_WORDS + 1
    bench.check_walk()


async def calibrate(bench, link, offsets_mv):
    bench.harness.model = link
    await bench.configure(ctrl=regmap.FIX_CTLE, ctle_code=8, lock_timeout=0xFFFF)
    await bench.run_to_state(regmap.OFFSET_CAL, 64, poll_words=1)
    words = await bench.run_until(lambda status: regmap.state(status) != regmap.OFFSET_CAL, CAL_WORDS)
    results = await bench.results()
    bench.log.info("offset calibration took %d words, state %s, flags %s", words, results["state"],
                   results["flags"])
    assert not results["flags"], f"flags {results['flags']}"
    check_trims(bench.log, results["trim"], offsets_mv)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def test_offset_cal_spread(dut):
    """Each slicer's trim lands within one LSB of its offset over a spread of offsets."""
    spreads = [{"d0": 37.3, "d1": -52.1, "e0": 4.4, "e1": -88.6},
               {"d0": -3.1, "d1": 95.5, "e0": -71.0, "e1": 18.9},
               {"d0": 0.0, "d1": -0.9, "e0": 61.7, "e1": -25.2}]
    bench = LogicBench(dut, model(PLAIN_TABLE, seed=11))
    await bench.power_up()
    for seed, offsets in enumerate(spreads, start=11):
        await calibrate(bench, model(PLAIN_TABLE, seed=seed, offsets_mv=offsets), offsets)
    bench.check_walk()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def test_offset_cal_zero_noise(dut):
    """Without noise every trim still ends within one LSB of its offset."""
    spreads = [{"d0": -12.7, "d1": 71.5, "e0": 99.0, "e1": -0.3},
               {"d0": 0.8, "d1": -45.6, "e0": -99.9, "e1": 33.3}]
    bench = LogicBench(dut, model(PLAIN_TABLE, seed=21, noise=False))
    await bench.power_up()
    for seed, offsets in enumerate(spreads, start=21):
        await calibrate(bench, model(PLAIN_TABLE, seed=seed, noise=False, offsets_mv=offsets), offsets)
    bench.check_walk()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def test_offset_beyond_range(dut):
    """An offset beyond the trim range ends offset calibration with the range flag."""
    offsets = {"d0": 10.0, "d1": -125.0, "e0": 130.0, "e1": -20.0}
    bench = LogicBench(dut, model(PLAIN_TABLE, seed=31, offsets_mv=offsets))
    await bench.power_up()
    await bench.configure(ctrl=regmap.FIX_CTLE, ctle_code=8)
    await bench.run_to_state(regmap.OFFSET_CAL, 64, poll_words=1)
    await bench.run_until(lambda status: regmap.state(status) != regmap.OFFSET_CAL, CAL_WORDS)
    results = await bench.results()
    dut._log.info("state %s, flags %s, out-of-range slicers %#x", results["state"], results["flags"],
                  results["cal_range"])
    assert results["state"] == "FAIL"
    assert results["flags"] == ["cal_range"]
    assert results["cal_range"] == 0b0110, "d1 and e0 must be flagged, d0 and e1 not"
    status = bench.status()
    assert status >> 4 & 1, "status_o does not show the range flag"

    # stay failed: no further training without a restart
    await bench.run_words(256)
    assert bench.state() == regmap.FAIL
    bench.check_walk()


async def train(bench, limit=SEARCH_WORDS):
    await bench.configure(dwell=64, lock_timeout=SEARCH_LOCK_TIMEOUT)
    words = await bench.run_to_state((regmap.RUN, regmap.FAIL), limit, poll_words=16)
    results = await bench.results()
    bench.log.info("training took %d words: state %s, CTLE code %d, trims %s, margin centre %+d span %d, "
                   "spans %s, flags %s", words, results["state"], results["ctle_code"], results["trim"],
                   results["margin_centre"], results["margin_span"], results["span_table"], results["flags"])
    return results


@cocotb.test(timeout_time=600, timeout_unit="us")
async def test_ctle_search_best_code(dut):
    """The CTLE search chooses the code with the model's widest eye."""
    table = table_set(**SEARCH_TABLE)
    widths = link_eye.widths(table, EYE_MARGIN_V)
    best = int(np.argmax(widths))
    dut._log.info("model eye widths per code (codes): %s, best %d", widths, best)
    assert sorted(widths)[-2] <= widths[best] - 3, "the table's best code is not distinct"

    bench = LogicBench(dut, model(SEARCH_TABLE, seed=41))
    await bench.power_up()
    results = await train(bench)
    assert results["state"] == "RUN", f"training ended in {results['state']}, flags {results['flags']}"
    assert results["ctle_code"] == best
    assert dut.ctle_en_o.value.to_unsigned() == (1 << best) - 1, "boost thermometer does not carry the chosen code"
    spans = results["span_table"]
    assert spans[best] == max(spans)
    for code, width in enumerate(widths):
        if width == 0:
            assert spans[code] == 0, f"code {code} has a closed eye but scored a span of {spans[code]}"
    bench.check_walk()


@cocotb.test(timeout_time=600, timeout_unit="us")
async def test_ctle_offset_per_code(dut):
    """Offset calibration runs at every searched code and again at the chosen one, and not before the search."""
    codes = np.arange(16)
    offsets = {"d0": 20.0 + 3.0 * codes, "d1": -30.0 + 2.5 * codes,
               "e0": 5.0 - 4.0 * codes, "e1": -10.0 + 1.5 * (codes % 5)}
    link = model(SEARCH_TABLE, seed=51, offsets_mv={name: list(values) for name, values in offsets.items()})
    bench = LogicBench(dut, link)
    await bench.power_up()

    # Note the trims two words after each calibration releases cal, because the sequencer
    # registers the result once more on its way to the slicers.
    calibrated = []
    previous = {"cal": 0, "capture": None}

    def listener(index, controls, dout, eout):
        if previous["cal"] and not controls.cal:
            previous["capture"] = index + 4
        if index == previous["capture"]:
            calibrated.append((controls.ctle_code, dict(controls.trim)))
        previous["cal"] = controls.cal

    bench.harness.listeners.append(listener)
    results = await train(bench)

    dut._log.info("%d calibrations at codes %s", len(calibrated), [code for code, _ in calibrated])
    searched = [code for code, _ in calibrated[:16]]
    assert searched == list(range(16)), f"calibrated codes {searched}"
    for code, trims in calibrated:
        dut._log.info("code %d", code)
        check_trims(dut._log, trims, {name: values[code] for name, values in offsets.items()})
    assert results["state"] == "RUN", f"training ended in {results['state']}, flags {results['flags']}"
    assert len(calibrated) == 17, "expected one calibration per code and one at the chosen code"
    assert calibrated[-1][0] == results["ctle_code"]

    # the trims in use are those of the chosen code
    check_trims(dut._log, results["trim"], {name: values[results["ctle_code"]] for name, values in offsets.items()})
    bench.check_walk()


@cocotb.test(timeout_time=600, timeout_unit="us")
async def test_margin_scan_200ppm(dut):
    """At 200 ppm the margin scan centres within one code of the model's eye centre."""
    table = table_set(**SEARCH_TABLE)
    bench = LogicBench(dut, model(SEARCH_TABLE, seed=61, ppm=200.0))
    await bench.power_up()
    results = await train(bench)
    assert results["state"] == "RUN", f"training ended in {results['state']}, flags {results['flags']}"

    code = results["ctle_code"]
    first, last, width = link_eye.open_span(table, code, EYE_MARGIN_V)
    expected = link_eye.centre_offset(table, code, EYE_MARGIN_V)
    dut._log.info("model eye at code %d: %d codes wide, centre %+.2f codes from the locked data phase; "
                  "scan: centre %+d, span %d", code, width, expected, results["margin_centre"],
                  results["margin_span"])
    assert abs(results["margin_centre"] - expected) <= 1.0
    assert results["data_offset"] == results["margin_centre"], "RUN does not use the scan centre"
    assert width - 8 <= results["margin_span"] <= width, \
        f"scan span {results['margin_span']} does not fit the model's eye of {width} codes"
    bench.check_walk()


async def hold_phase(bench, code):
    """Park the loop at code with its frequency cleared, then let it run again."""
    base = regmap.FIX_CTLE | regmap.FIX_TRIM
    await bench.bus.write(regmap.PHASE_OVERRIDE, code)
    await bench.bus.write(regmap.CTRL, base | regmap.OVERRIDE_PHASE)
    await bench.run_words(80)
    await bench.bus.write(regmap.CTRL, base)
    await bench.run_words(8)


@cocotb.test(timeout_time=50, timeout_unit="us")
async def test_vote_latency(dut):
    """A word's vote reaches the interpolator lines within two word clocks."""
    bench = LogicBench(dut)
    harness = bench.harness
    await bench.power_up()
    await bench.configure(ctrl=regmap.FIX_CTLE | regmap.FIX_TRIM, ctle_code=8, lock_timeout=0xFFFF,
                          kp_shift=0)
    await bench.run_to_state(regmap.CDR_LOCK, 64, poll_words=1)

    # A quiet line (no transitions) gives no vote; one word of alternating bits gives all-early
    # (edge sample equal to the bit before) or all-late votes.
    plan = {}

    def source(controls):
        return plan.pop(harness.half_words, (0, 0))

    harness.source = source
    for code, pattern, step in ((20, 0x55, 1), (45, 0xAA, -1)):
        await hold_phase(bench, code)
        harness.record = []
        await bench.run_words(8)
        baseline = harness.record[-1][1:3]
        assert baseline == (code, code + 16), f"lines at {baseline}, expected ({code}, {code + 16})"

        # The half-word driven while clk125 is high is the second of its word, so the next two
        # half-words form one word.
        await RisingEdge(dut.clk125_o)
        first = harness.half_words + 1
        plan[first] = plan[first + 1] = (0x55, 0x55 if step > 0 else 0xAA)
        await bench.run_words(12)
        record = [entry for entry in harness.record if entry[0] > first + 1]
        moved = [entry for entry in record if entry[1:3] != baseline]
        assert moved, "the vote never reached the interpolator"
        last_bit_edge = first + 2
        latency = (moved[0][0] - last_bit_edge) / 2
        dut._log.info("code %d: vote %+d reached the lines %.1f words after the word's last bit (%s -> %s)",
                      code, step, latency, baseline, moved[0][1:3])
        assert moved[0][1:3] == ((code + step) % 64, (code + step + 16) % 64)
        assert latency <= 2, f"vote-to-code latency {latency} words"
        harness.record = None
    bench.check_walk()


def canonical_steps(start, target):
    """Single-line steps of the shortest walk between two codes through the canonical lines."""
    distance = code_distance(start, target)
    if distance == -32:
        distance = 32
    direction = 1 if distance > 0 else -1
    steps = 0
    code = start
    for _ in range(abs(distance)):
        following = (code + direction) % 64
        a, b = pi_lines(code), pi_lines(following)
        steps += int(a[0] != b[0]) + int(a[1] != b[1]) + abs(a[2] - b[2])
        code = following
    return steps


@cocotb.test(timeout_time=100, timeout_unit="us")
async def test_walk_rule(dut):
    """Jumps across every quadrant boundary walk one line a word and end on the code's own lines."""
    bench = LogicBench(dut)
    harness = bench.harness
    await bench.power_up()
    await bench.configure(ctrl=regmap.FIX_CTLE | regmap.FIX_TRIM, ctle_code=0, lock_timeout=0xFFFF)
    await bench.run_to_state(regmap.CDR_LOCK, 64, poll_words=1)
    base = regmap.FIX_CTLE | regmap.FIX_TRIM | regmap.OVERRIDE_PHASE

    targets = [15, 17, 16, 14, 33, 31, 32, 47, 49, 48, 63, 1, 0, 62, 2, 40, 8, 56, 24]
    await bench.bus.write(regmap.PHASE_OVERRIDE, 0)
    await bench.bus.write(regmap.CTRL, base)
    await bench.run_words(40)
    current = 0
    for target in targets:
        harness.record = []
        await bench.bus.write(regmap.PHASE_OVERRIDE, target)
        await bench.run_words(80)
        controls = harness.controls
        assert controls.pi_d == pi_lines(target), f"data lines {controls.pi_d} at code {target}"
        assert controls.pi_e == pi_lines(target + 16), f"edge lines {controls.pi_e} at code {target + 16}"
        data_steps = sum(1 for previous, entry in zip(harness.record, harness.record[1:])
                         if entry[5].pi_d != previous[5].pi_d)
        expected = canonical_steps(current, target)
        dut._log.info("code %d -> %d: %d line steps, %d expected", current, target, data_steps, expected)
        assert data_steps == expected, f"walk {current} -> {target} took {data_steps} steps, expected {expected}"
        current = target
        harness.record = None
    bench.check_walk()


async def lock_at(dut, ppm, seed):
    bench = LogicBench(dut, model(PLAIN_TABLE, seed=seed, ppm=ppm))
    await bench.power_up()
    await bench.configure(ctrl=regmap.FIX_CTLE, ctle_code=8, lock_timeout=LOCK_WORDS)
    words = await bench.run_to_state((regmap.RUN, regmap.FAIL), CAL_WORDS + LOCK_WORDS, poll_words=8)
    results = await bench.results()
    dut._log.info("%+g ppm: %s after %d words, flags %s", ppm, results["state"], words, results["flags"])
    assert results["state"] == "RUN", f"no lock at {ppm:+g} ppm: {results['state']}, flags {results['flags']}"

    # hold lock with no error while the phase turns
    await bench.bus.write(regmap.ERROR_COUNT, 0)
    codes = []
    bench.harness.listeners.append(lambda index, controls, dout, eout: codes.append(controls.data_code))
    words = 2000
    await bench.run_words(words)
    results = await bench.results()
    per_word = codes[::2]
    drift = (unwrap(per_word)[-1] - per_word[0]) / (len(per_word) - 1)
    dut._log.info("%+g ppm: %d errors in %d words, lock %d, frequency %d (%.4f codes a word), "
                  "phase drift %.4f codes a word, flags %s", ppm, results["error_count"], words,
                  results["prbs_lock"], results["frequency"], results["frequency"] / 4096, drift,
                  results["flags"])
    assert results["state"] == "RUN" and results["prbs_lock"] and not results["flags"]
    assert results["error_count"] == 0

    # The link's bits run fast at positive ppm, so the sampling clock must move earlier.
    expected = -np.sign(ppm) * PPM_CODES_PER_WORD
    assert abs(drift - expected) <= 0.15 * PPM_CODES_PER_WORD, \
        f"phase drift {drift:.4f} codes a word, expected {expected:.4f}"
    assert abs(results["frequency"] / 4096 - expected) <= 0.2 * PPM_CODES_PER_WORD
    bench.check_walk()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def test_lock_plus_200ppm(dut):
    """The loop locks and tracks +200 ppm with no bit error."""
    await lock_at(dut, 200.0, seed=71)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def test_lock_minus_200ppm(dut):
    """The loop locks and tracks -200 ppm with no bit error."""
    await lock_at(dut, -200.0, seed=72)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def test_prbs_error_count(dut):
    """Each injected bit error counts exactly as the self-synchronising checker sees it."""
    bench = LogicBench(dut, model(PLAIN_TABLE, seed=81))
    harness = bench.harness
    await bench.power_up()
    await bench.configure(ctrl=regmap.FIX_CTLE, ctle_code=8, lock_timeout=LOCK_WORDS)
    await bench.run_to_state(regmap.RUN, CAL_WORDS + LOCK_WORDS)

    await bench.bus.write(regmap.ERROR_COUNT, 0)
    await bench.run_words(256)
    clean = await bench.bus.read(regmap.ERROR_COUNT)
    assert clean == 0, f"{clean} errors with none injected"

    # One flip every three words, each at another bit of the half-word; a flipped bit breaks
    # its own check and the two checks that use it as a tap.
    injected = 40
    start = harness.half_words + 8
    for k in range(injected):
        harness.flip_data_bits(start + 6 * k + (k % 2), 1 << (k % 8))
    await bench.run_words(3 * injected + 16)
    count = await bench.bus.read(regmap.ERROR_COUNT)
    dut._log.info("%d bits flipped, %d errors counted", harness.flipped_bits, count)
    assert harness.flipped_bits == injected
    assert count == 3 * injected
    assert bench.state() == regmap.RUN and regmap.prbs_lock(bench.status())

    # clear by register
    await bench.bus.write(regmap.ERROR_COUNT, 0)
    await bench.run_words(4)
    assert await bench.bus.read(regmap.ERROR_COUNT) == 0
    bench.check_walk()


@cocotb.test(timeout_time=50, timeout_unit="us")
async def test_registers(dut):
    """Registers read back what was written, clamp their gains and ignore writes to status."""
    bench = LogicBench(dut)
    await bench.power_up()
    bus = bench.bus

    resets = {regmap.ID: regmap.ID_VALUE, regmap.CTRL: 0, regmap.CTLE_FIXED: 0, regmap.LOOP_GAIN: 9 << 8 | 2,
              regmap.PHASE_OVERRIDE: 0, regmap.OFFSET_OVERRIDE: 0, regmap.WAIT_LENGTH: regmap.WAIT_LENGTH_RESET,
              regmap.SCAN_DWELL: 64, regmap.LOCK_TIMEOUT: 4096}
    for address, value in resets.items():
        read = await bus.read(address)
        assert read == value, f"register {address:#04x} resets to {read:#06x}, expected {value:#06x}"

    writes = [(regmap.CTLE_FIXED, 0xFFFB, 0xB), (regmap.PHASE_OVERRIDE, 0x2A5, 0x25),
              (regmap.OFFSET_OVERRIDE, 0x3F, 0x3F), (regmap.WAIT_LENGTH, 0xBEEF, 0xBEEF),
              (regmap.SCAN_DWELL, 0x1234, 0x1234), (regmap.LOCK_TIMEOUT, 0x8001, 0x8001),
              (regmap.LOOP_GAIN, 7 << 8 | 2, 7 << 8 | 2), (regmap.LOOP_GAIN, 15 << 8 | 3, 12 << 8 | 2),
              (regmap.LOOP_GAIN, 2 << 8 | 0, 6 << 8 | 0),
              (regmap.CTRL, regmap.FIX_CTLE | regmap.FIX_TRIM | regmap.FREEZE, 0xE)]
    for k, address in enumerate(regmap.TRIM_FIXED):
        writes.append((address, 0xFF80 | (0x41 + k), 0x41 + k))
    for address, value, expected in writes:
        await bus.write(address, value)
        read = await bus.read(address)
        dut._log.info("register %#04x: wrote %#06x, read %#06x", address, value, read)
        assert read == expected, f"register {address:#04x} reads {read:#06x}, expected {expected:#06x}"

    # fixed trims reach the slicers once training restarts
    await bus.write(regmap.CTRL, regmap.FIX_CTLE | regmap.FIX_TRIM | regmap.FREEZE | regmap.RESTART)
    await bus.write(regmap.WAIT_LENGTH, 1)
    await bench.run_words(64)
    trims = [trim_value(getattr(dut, f"trim_{name}_o").value.to_unsigned()) for name in ("d0", "d1", "e0", "e1")]
    assert trims == [-(0x1 + k) for k in range(4)], f"slicer trims {trims}"
    assert dut.ctle_en_o.value.to_unsigned() == (1 << 0xB) - 1

    # status registers ignore writes
    for address in (regmap.ID, regmap.STATUS, regmap.PHASE_CODE, regmap.CTLE_CODE, regmap.MARGIN):
        before = await bus.read(address)
        await bus.write(address, before ^ 0x5A5A)
        after = await bus.read(address)
        assert after == before, f"status register {address:#04x} changed from {before:#06x} to {after:#06x}"
    assert await bus.read(0x3F) == 0, "an unmapped address reads non-zero"
    status = await bus.read(regmap.STATUS)
    assert status & 0xF == bench.status() & 0xF, "status register and status_o disagree"
    bench.check_walk()


@cocotb.test(timeout_time=600, timeout_unit="us")
async def test_search_skips_code_beyond_range(dut):
    """A slicer beyond range at CTLE code 0 alone scores that code zero and training ends at the next best."""
    table = table_set(**SKIP_TABLE)
    widths = link_eye.widths(table, EYE_MARGIN_V)
    dut._log.info("model eye widths per code (codes): %s", widths)
    assert int(np.argmax(widths)) == 0 and widths[1] >= widths[2] + 3, "the table does not rank codes 0, 1, 2"

    offsets = {"d1": [BEYOND_MV] + [0.0] * 15}
    bench = LogicBench(dut, model(SKIP_TABLE, seed=91, offsets_mv=offsets))
    await bench.power_up()
    results = await train(bench)
    dut._log.info("codes beyond range %#06x, slicers beyond range %#x", results["range_codes"],
                  results["cal_range"])
    assert results["state"] == "RUN", f"training ended in {results['state']}, flags {results['flags']}"
    assert not results["flags"], f"flags {results['flags']}"
    assert results["range_codes"] == 0x0001, "only code 0 must be marked beyond range"
    assert results["cal_range"] == 0b0010, "only d1 must be marked beyond range"
    assert results["span_table"][0] == 0, "code 0 scored a span without a calibration"
    assert results["ctle_code"] == 1
    check_trims(dut._log, results["trim"], {name: 0.0 for name in SLICERS})
    bench.check_walk()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def test_search_fails_when_no_code_calibrates(dut):
    """A slicer beyond range at every CTLE code ends the search in FAIL with CAL_RANGE."""
    offsets = {"d0": BEYOND_MV, "e1": -20.0}
    bench = LogicBench(dut, model(SEARCH_TABLE, seed=92, offsets_mv=offsets))
    await bench.power_up()
    results = await train(bench)
    assert results["state"] == "FAIL"
    assert results["flags"] == ["cal_range"], f"flags {results['flags']}"
    assert results["cal_range"] == 0b0001, "d0 alone must be marked beyond range"
    assert results["range_codes"] == 0xFFFF, f"codes beyond range {results['range_codes']:#06x}"
    assert results["span_table"] == [0] * 16
    assert bench.status() & STATUS_CAL_RANGE, "status_o does not show the range flag"

    # stay failed: no further training without a restart
    await bench.run_words(256)
    assert bench.state() == regmap.FAIL
    bench.check_walk()


@cocotb.test(timeout_time=600, timeout_unit="us")
async def test_recal_beyond_range(dut):
    """An offset that moves beyond range after the search ends RECAL in FAIL with CAL_RANGE, not in RUN."""
    bench = LogicBench(dut, model(SEARCH_TABLE, seed=93))
    moved = model(SEARCH_TABLE, seed=94, offsets_mv={"e0": -BEYOND_MV})

    # Swap in the moved offset when RECAL starts.
    def listener(index, controls, dout, eout):
        if bench.harness.model is not moved and bench.state() == regmap.RECAL:
            dut._log.info("half-word %d: RECAL at code %d, e0 offset moved to %+.1f mV", index,
                          controls.ctle_code, -BEYOND_MV)
            bench.harness.use_model(moved)

    bench.harness.listeners.append(listener)
    await bench.power_up()
    results = await train(bench)
    assert bench.harness.model is moved, "training never reached RECAL"
    assert results["state"] == "FAIL"
    assert results["flags"] == ["cal_range"], f"flags {results['flags']}"
    assert results["cal_range"] == 0b0100, "e0 alone must be marked beyond range"
    assert results["ctle_code"] == 6
    assert results["range_codes"] == 1 << 6, f"codes beyond range {results['range_codes']:#06x}"
    assert results["span_table"][6] == max(results["span_table"]) > 0
    bench.check_walk()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def test_lock_timeout(dut):
    """A closed eye ends CDR_LOCK in FAIL with LOCK_TIMEOUT after LOCK_TIMEOUT words."""
    lock_words = 512
    bench = LogicBench(dut, model(CLOSED_TABLE, seed=101))
    await bench.power_up()
    await bench.configure(ctrl=regmap.FIX_CTLE, ctle_code=8, lock_timeout=lock_words)
    await bench.run_to_state(regmap.CDR_LOCK, CAL_WORDS, poll_words=1)
    words = await bench.run_to_state(regmap.FAIL, 2 * lock_words, poll_words=1)
    results = await bench.results()
    dut._log.info("CDR_LOCK lasted %d words, flags %s", words, results["flags"])
    assert results["flags"] == ["lock_timeout"], f"flags {results['flags']}"
    assert lock_words <= words <= lock_words + 2
    assert bench.status() & STATUS_TIMEOUT, "status_o does not show the time-out"
    bench.check_walk()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def test_search_fail(dut):
    """With every code calibrated and no eye open, the search ends in FAIL with SEARCH_FAIL."""
    bench = LogicBench(dut, model(CLOSED_TABLE, seed=102))
    await bench.power_up()
    await bench.configure(lock_timeout=256)
    words = await bench.run_to_state((regmap.RUN, regmap.FAIL), SEARCH_WORDS, poll_words=16)
    results = await bench.results()
    dut._log.info("search ended after %d words: %s, flags %s, spans %s", words, results["state"],
                  results["flags"], results["span_table"])
    assert results["state"] == "FAIL"
    assert results["flags"] == ["search_fail"], f"flags {results['flags']}"
    assert results["range_codes"] == 0 and results["cal_range"] == 0
    assert results["span_table"] == [0] * 16
    assert bench.status() & STATUS_SEARCH_FAIL, "status_o does not show the search failure"
    bench.check_walk()


async def deposit_timer(bench, words):
    """Set the sequencer's word count of the current state between two clk125 edges."""
    await FallingEdge(bench.dut.clk125_o)
    bench.dut.u_rx_logic.u_seq.timer_q.value = words


@cocotb.test(timeout_time=100, timeout_unit="us")
async def test_cal_timeout(dut):
    """OFFSET_CAL ends in FAIL with CAL_TIMEOUT on its 2048-word watchdog and stops the calibration."""
    bench = LogicBench(dut, model(PLAIN_TABLE, seed=103))
    await bench.power_up()
    await bench.configure(ctrl=regmap.FIX_CTLE, ctle_code=8)
    await bench.run_to_state(regmap.OFFSET_CAL, 64, poll_words=1)
    await bench.run_words(100)
    assert dut.ctle_cal_o.value == 1

    # Calibration has a fixed length of 363 words, so no stimulus reaches the watchdog: the test
    # deposits a word count two short of it in the sequencer's timer.
    await deposit_timer(bench, CAL_WATCHDOG_WORDS - 2)
    await bench.run_words(2)
    assert bench.state() == regmap.OFFSET_CAL, "the watchdog ended OFFSET_CAL early"
    await bench.run_words(1)
    results = await bench.results()
    assert results["state"] == "FAIL"
    assert results["flags"] == ["cal_timeout"], f"flags {results['flags']}"
    assert bench.status() & STATUS_TIMEOUT, "status_o does not show the time-out"
    assert dut.ctle_cal_o.value == 0, "calibration still runs in FAIL"
    bench.check_walk()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def test_search_timeout(dut):
    """CTLE_SEARCH ends in FAIL with SEARCH_TIMEOUT after 2^23 words on one code."""
    bench = LogicBench(dut, model(SEARCH_TABLE, seed=104))
    await bench.power_up()
    await bench.configure()
    await bench.run_to_state(regmap.CTLE_SEARCH, 64, poll_words=1)
    await bench.run_words(100)
    assert dut.ctle_cal_o.value == 1, "no calibration at the first code"

    # No step of the search can last 2^23 words (at most 65535 x 31 words of scan), so the test
    # deposits a word count two short of the watchdog while code 0 calibrates.
    await deposit_timer(bench, SEARCH_WATCHDOG_WORDS - 2)
    await bench.run_words(2)
    assert bench.state() == regmap.CTLE_SEARCH, "the watchdog ended CTLE_SEARCH early"
    await bench.run_words(1)
    results = await bench.results()
    assert results["state"] == "FAIL"
    assert results["flags"] == ["search_timeout"], f"flags {results['flags']}"
    assert results["ctle_code"] == 0
    assert bench.status() & STATUS_TIMEOUT, "status_o does not show the time-out"
    assert dut.ctle_cal_o.value == 0, "calibration still runs in FAIL"
    bench.check_walk()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def test_lock_lost(dut):
    """A burst of errors in RUN drops the PRBS lock and sets the sticky LOCK_LOST flag."""
    bench = LogicBench(dut, model(PLAIN_TABLE, seed=105))
    harness = bench.harness
    await bench.power_up()
    await bench.configure(ctrl=regmap.FIX_CTLE, ctle_code=8, lock_timeout=LOCK_WORDS)
    await bench.run_to_state(regmap.RUN, CAL_WORDS + LOCK_WORDS)
    await bench.run_words(64)
    results = await bench.results()
    assert not results["flags"] and results["prbs_lock"], f"flags {results['flags']} before the burst"

    # Invert one half-word: eight wrong bits make eight mismatches, more than the checker keeps lock with.
    harness.flip_data_bits(harness.half_words + 8, 0xFF)
    await bench.run_words(16)
    results = await bench.results()
    dut._log.info("after the burst: %s, lock %d, flags %s", results["state"], results["prbs_lock"],
                  results["flags"])
    assert results["flags"] == ["lock_lost"], f"flags {results['flags']}"
    assert results["state"] == "RUN"
    assert bench.status() & STATUS_LOCK_LOST, "status_o does not show the lost lock"

    # The checker locks again on clean words, and the flag stays.
    await bench.run_words(64)
    results = await bench.results()
    assert results["prbs_lock"], "the checker did not lock again"
    assert results["flags"] == ["lock_lost"] and results["state"] == "RUN"
    bench.check_walk()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def test_restart_from_fail(dut):
    """RESTART written in FAIL clears the flags and trains again, to RUN on a working link."""
    bench = LogicBench(dut)
    await bench.power_up()

    # A quiet line gives no ones at either end of the trim range.
    await bench.configure(ctrl=regmap.FIX_CTLE, ctle_code=8, lock_timeout=LOCK_WORDS)
    await bench.run_to_state(regmap.FAIL, CAL_WORDS)
    results = await bench.results()
    dut._log.info("quiet line: %s, flags %s, slicers beyond range %#x", results["state"], results["flags"],
                  results["cal_range"])
    assert results["flags"] == ["cal_range"] and results["cal_range"] == 0xF
    await bench.run_words(256)
    assert bench.state() == regmap.FAIL

    bench.harness.use_model(model(PLAIN_TABLE, seed=106))
    await bench.bus.write(regmap.CTRL, regmap.FIX_CTLE | regmap.RESTART)
    await bench.run_to_state(regmap.RESET, 8, poll_words=1)
    words = await bench.run_to_state((regmap.RUN, regmap.FAIL), CAL_WORDS + LOCK_WORDS)
    results = await bench.results()
    dut._log.info("after restart: %s in %d words, flags %s", results["state"], words, results["flags"])
    assert results["state"] == "RUN", f"training ended in {results['state']}, flags {results['flags']}"
    assert not results["flags"] and results["cal_range"] == 0 and results["range_codes"] == 0
    check_trims(dut._log, results["trim"], {name: 0.0 for name in SLICERS})
    bench.check_walk()
