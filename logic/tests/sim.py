"""Icarus build and cocotb runs of rx_logic"""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
TESTS = ROOT / "logic" / "tests"
RTL = ROOT / "logic" / "rtl"
TOP = "rx_logic_tb"
TEST_MODULE = "test_rx_logic"


def sources():
    rtl = sorted(RTL.glob("*.sv"))
    if not (RTL / "rx_logic.sv").is_file():
        raise FileNotFoundError(f"no RTL top at {RTL / 'rx_logic.sv'}")
    return rtl + [TESTS / "rx_logic_tb.sv"]


def _runner():
    from cocotb_tools.runner import get_runner

    for path in (str(ROOT), str(TESTS)):
        if path not in sys.path:
            sys.path.insert(0, path)
    return get_runner("icarus")


def build(build_dir, top=TOP):
    """Compile the RTL and the wrapper; raises on a compile error."""
    build_dir = pathlib.Path(build_dir)
    runner = _runner()
    try:
        runner.build(sources=sources(), hdl_toplevel=top, build_dir=build_dir, always=True,
                     timescale=("1ns", "1ps"), log_file=build_dir / "build.log")
    except SystemExit as exc:
        raise RuntimeError(f"Icarus build failed, see {build_dir / 'build.log'}") from exc
    return runner


def run(runner, build_dir, module=TEST_MODULE, testcase=None, extra_env=None, results="results.xml", top=TOP):
    """Run cocotb tests on a built design and return the results file.

    The simulator's exit status is raised as RuntimeError, because cocotb's runner leaves
    the process through sys.exit on a crash.
    """
    build_dir = pathlib.Path(build_dir)
    env = {"COCOTB_RANDOM_SEED": "1"}
    env.update(extra_env or {})
    try:
        return runner.test(test_module=module, hdl_toplevel=top, hdl_toplevel_lang="verilog",
                           testcase=testcase, seed=1,
                           build_dir=build_dir, test_dir=build_dir, results_xml=results,
                           extra_env=env, log_file=build_dir / f"{module}.log")
    except SystemExit as exc:
        raise RuntimeError(f"simulation of {module} exited with {exc.code}, "
                           f"see {build_dir / (module + '.log')}") from exc


def main():
    build_dir = ROOT / "build" / "logic" / "sim"
    runner = build(build_dir)
    testcase = sys.argv[1:] or None
    results = run(runner, build_dir, testcase=testcase)
    print(f"results: {results}")
    return 0


if __name__ == "__main__":
    os.chdir(ROOT)
    sys.exit(main())
