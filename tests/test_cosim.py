"""The ctrl subcircuit in plain ngspice: d_cosim on Icarus, a real clock, kit buffers as load."""

import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import COSIM_IMAGE, ROOT, figures, require, run
from tacet import control
from tacet.logic_bench import ABOVE_MSB

DECK = ROOT / "tests" / "cases" / "ctrl_sequence.sp"
PERIOD = 1 / control.CLOCK_HZ
FIRST_EDGE = PERIOD
RST_N_LAG = 1e-9
CMP_LAG = 3e-9
EDGE = 100e-12

# process, temperature and supply of the corners in signoff/tacet.limits.toml
CORNERS = {"tt": ("tt", 27, 1.8), "ss_cold": ("ss", -40, 1.62), "ff_hot": ("ff", 85, 1.98)}

# Both ends and alternating bits with a count inside the table; the full list of cases
# runs in Icarus, because every microsecond here costs about 5 s of kit buffers.
SPICE_CASES = [(0, 0), (1023, 18), (341, 12)]

EDGES = {"sample_top_fall": ("sample_top", 0), "sample_fall": ("sample", 0), "cmp_clk_rise": ("cmp_clk", 1),
         "cmp_clk_fall": ("cmp_clk", 0), "d9_rise": ("d9", 1), "valid_rise": ("valid", 1)}


def pwl(name, positive, points):
    text = " ".join(f"{time:.6e} {value}" for time, value in points)
    lines, line = [], f"{name} {positive} 0 pwl("
    for word in (text + ")").split(" "):
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word if not line.endswith("(") else word
    return "\n".join(lines + [line])


def stimulus(steps):
    """RST_N, PERIOD and CMP as the bench, the user's register and the SR latch would drive them,
    away from the clock edges."""
    def edge(time, old, new):
        return [(time, f"{{{old}*vdd}}"), (time + EDGE, f"{{{new}*vdd}}")]

    bits = range(control.PERIOD_BITS - 1, -1, -1)
    rst_n, cmp = [(0.0, 0.0)], [(0.0, 0.0)]
    rst_level = cmp_level = 0
    period_level = steps[0].period
    periods = {bit: [(0.0, f"{{{(period_level >> bit) & 1}*vdd}}")] for bit in bits}
    for index, step in enumerate(steps):
        start = FIRST_EDGE + index * PERIOD / 2
        if step.rst_n != rst_level:
            rst_n += edge(start + RST_N_LAG, rst_level, step.rst_n)
            rst_level = step.rst_n
        for bit in bits:
            old, new = (period_level >> bit) & 1, (step.period >> bit) & 1
            if new != old:
                periods[bit] += edge(start + RST_N_LAG, old, new)
        period_level = step.period

        # the SR latch holds its decision, so an unread CMP keeps its last level
        if step.cmp is not None and step.cmp != cmp_level:
            cmp += edge(start + CMP_LAG, cmp_level, step.cmp)
            cmp_level = step.cmp
    stop = FIRST_EDGE + len(steps) * PERIOD / 2
    return "\n".join([
        "* RST_N, PERIOD and the stored CMP decisions",
        f".param period={PERIOD:.6e} first_edge={FIRST_EDGE:.6e}",
        pwl("vrst", "rst_n_source", rst_n),
        *(pwl(f"vperiod{bit}", f"period{bit}_source", periods[bit]) for bit in bits),
        pwl("vcmp", "cmp_source", cmp),
        f".tran {PERIOD / 4:.6e} {stop:.6e} 0 0.5n",
        "",
    ])


def setup(corner):
    process, temperature, vdd = CORNERS[corner]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    library = pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    for path in (library, cells):
        if not path.is_file():
            pytest.fail(f"{path} is missing, so this check cannot run")
    return "\n".join([f"* {corner}", f".lib {library} {process}", f".include {cells}",
                      f".temp {temperature}", f".param vdd={vdd}", ""])


def levels(data, vdd):
    """Logic levels of each column; anything between 10 % and 90 % of vdd is -1."""
    digital = np.full(data.shape, -1, dtype=int)
    digital[data < 0.1 * vdd] = 0
    digital[data > 0.9 * vdd] = 1
    return digital


@pytest.fixture(scope="module")
def conversions():
    cases = [control.decisions_for(code, ones) for code, ones in SPICE_CASES]
    return cases + [control.ideal_decisions(*ABOVE_MSB)]


def simulate(corner, steps, folder, image=None, env=None):
    """Every output at the middle of every half cycle as logic levels, the expected levels,
    and the ngspice log. image replaces the project's Icarus image, env ngspice's environment."""
    require("ngspice")
    folder.mkdir(exist_ok=True)
    vdd = CORNERS[corner][2]

    (folder / "setup.spice").write_text(setup(corner))
    # signoff sets $ROOT in a deck; plain ngspice needs it written in
    subcircuit = (ROOT / "spice" / "ctrl.spice").read_text()
    if image is not None:
        subcircuit = subcircuit.replace("$ROOT/build/rtl/tacet_cosim.vvp", str(image))
    (folder / "ctrl.spice").write_text(subcircuit.replace("$ROOT", str(ROOT)))
    (folder / "stimulus.spice").write_text(stimulus(steps))
    (folder / "ctrl_sequence.sp").write_text(DECK.read_text())
    output = folder / "outputs.txt"
    output.unlink(missing_ok=True)
    log = run(["ngspice", "-b", "ctrl_sequence.sp"], folder, 900, env)
    (folder / "ngspice.log").write_text(log)
    if re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE) or not output.is_file():
        pytest.fail(f"ngspice failed at {corner}:\n{log[-3000:]}")

    names = output.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(output, skiprows=1)
    time = data[:, 0]
    pins = [pin.lower() for pin in control.output_pins()]
    columns = [names.index(pin) for pin in pins]

    # every output at the middle of every half cycle
    middles = FIRST_EDGE + (np.arange(len(steps)) + 0.5) * PERIOD / 2
    sampled = np.array([np.interp(middles, time, data[:, column]) for column in columns]).T
    digital = levels(sampled, vdd)
    expected = np.array([[int(bit) for bit in format(control.pack_outputs(step.outputs), f"0{len(pins)}b")]
                         for step in steps])
    undefined = np.argwhere(digital < 0)
    assert undefined.size == 0, \
        f"level between 10 and 90 % of vdd at step {undefined[0][0]}, {pins[undefined[0][1]]}"
    wrong = np.argwhere(digital != expected)
    assert wrong.size == 0, "outputs differ from the reference: " + ", ".join(
        f"step {step} {pins[pin]}" for step, pin in wrong[:10])
    return digital, expected, log


def valid_results(digital):
    words = [int("".join(map(str, row)), 2) for row in digital]
    return [result for result in map(control.unpack_outputs, words) if result["valid"]]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_sequence_and_codes(corner, conversions, cosim_image, build_folder, estimate):
    # at tt one more conversion runs at P = 65, through the PERIOD pins, for about 7 s more
    runs = [control.Conversion(decisions) for decisions in conversions]
    if corner == "tt":
        runs.append(control.Conversion(conversions[-1], 65))
    steps = control.trace(runs, estimate)
    digital, expected, log = simulate(corner, steps, build_folder / f"cosim_{corner}")
    pins = [pin.lower() for pin in control.output_pins()]

    # the codes read at each VALID pulse
    pulses = valid_results(digital)
    outcomes = [control.result(run.decisions, estimate) for run in runs]
    assert [(pulse["y"], pulse["code"], pulse["count"]) for pulse in pulses[::2]] == \
        [(outcome.y, outcome.code, outcome.count) for outcome in outcomes]
    assert pulses[-1]["y"] == 16 * 682 + 8 + estimate.estimate(18) and pulses[-1]["code"] == 682

    # output delays from the clock edge that causes them
    found = figures(log)
    for name, (pin, level) in EDGES.items():
        if name not in found:
            pytest.fail(f"measure {name} failed at {corner}")
        column = expected[:, pins.index(pin)]
        index = next(i for i in range(1, len(steps)) if column[i] == level and column[i - 1] != level)
        delay = found[name] - (FIRST_EDGE + index * PERIOD / 2)
        print(f"{corner} {name} delay = {delay * 1e9:.3f} ns")
        assert 0 < delay < 1e-9, f"{name} at {corner} is {delay * 1e9:.3f} ns after its clock edge"


# What d_cosim's unset copy of its last outputs may hold, as the word that realloc_fill.c writes:
# {ONE, STRONG} hides a first change to 1, {ZERO, HI_IMPEDANCE} the wrapper's first z
STALE_COPIES = {"one": 0x1, "z": 0x200000000}
PLANTED = ROOT / "tests" / "faults" / "cosim_no_z_start.patch"


@pytest.fixture(scope="module")
def realloc_fill(build_folder):
    require("gcc")
    library = build_folder / "realloc_fill.so"
    run(["gcc", "-O2", "-Wall", "-shared", "-fPIC", "-o", str(library),
         str(ROOT / "tests" / "cases" / "realloc_fill.c"), "-ldl"], build_folder, 120)
    return library


def stale(library, word):
    return {**os.environ, "LD_PRELOAD": str(library), "REALLOC_FILL": hex(word)}


@pytest.fixture(scope="module")
def full_scale_steps(conversions, estimate):
    # code 1023 with 18 ones: SAMPLE, SAMPLE_TOP, CMP_CLK and every bit of D and CODE rise
    return control.trace([control.Conversion(conversions[1])], estimate)


@pytest.mark.parametrize("copy", list(STALE_COPIES))
def test_outputs_whatever_the_stale_copy_holds(copy, full_scale_steps, cosim_image, build_folder, realloc_fill):
    simulate("tt", full_scale_steps, build_folder / f"cosim_stale_{copy}",
             env=stale(realloc_fill, STALE_COPIES[copy]))


def test_planted_wrapper_without_z_start_loses_edges(full_scale_steps, build_folder, realloc_fill):
    """The planted wrapper under a stale {ONE, STRONG}: the test above has to see it fail."""
    require("patch")
    require("make")
    require("iverilog")
    copy = build_folder / "cosim_planted"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    run(["patch", "-p1", "-i", str(PLANTED)], copy, 60)
    run(["make", "-f", "rtl/rtl.mk", "rtl"], copy, 120)
    image = copy / COSIM_IMAGE.relative_to(ROOT)
    with pytest.raises(AssertionError, match="outputs differ from the reference"):
        simulate("tt", full_scale_steps, copy / "run", image=image, env=stale(realloc_fill, STALE_COPIES["one"]))
