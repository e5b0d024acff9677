# ==============================================================================
# test_cosim.py : ldo_ctrl co-simulation against the Icarus pattern run
# ==============================================================================
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim"
SIZE = 32
CYCLES = 119


# ------------------------------------------------------------------------------
# Parsers and comparison
# ------------------------------------------------------------------------------
def icarus_units(text):
    """Units on at each falling edge, from the testbench's 'units K' lines."""
    sequence = []
    for line in text.splitlines():
        if line.startswith("units"):
            match = re.fullmatch(r"units (\d+)", line.rstrip())
            if not match or int(match[1]) > SIZE:
                raise ValueError(f"unparsed testbench line {line!r}")
            sequence.append(int(match[1]))
    if not sequence:
        raise ValueError("no units lines in the testbench output")
    return sequence


def cosim_units(text):
    """Units on at each falling edge, from the deck's 'cycle K units M' lines."""
    sequence = []
    for line in text.splitlines():
        if line.startswith("cycle"):
            match = re.fullmatch(r"cycle (\d+) units (\d+)", line.rstrip())
            if not match or int(match[2]) > SIZE:
                raise ValueError(f"unparsed deck line {line!r}")
            if int(match[1]) != len(sequence) + 1:
                raise ValueError(f"cycle {match[1]} follows cycle {len(sequence)}")
            sequence.append(int(match[2]))
    if not sequence:
        raise ValueError("no cycle lines in the deck output")
    return sequence


def mismatches(reference, cosim, name="icarus", shown=5):
    """The length difference and the first differing cycles, empty when the sequences agree."""
    found = []
    if len(reference) != len(cosim):
        found.append(f"{name} has {len(reference)} cycles, cosim {len(cosim)}")
    differing = [f"cycle {cycle}: {name} {expected}, cosim {value}"
                 for cycle, (expected, value) in enumerate(zip(reference, cosim), start=1) if expected != value]
    return found + differing[:shown]


def pattern_units(cycles=CYCLES):
    """Units on before each falling edge for the testbench's cmp pattern."""
    units = 0
    sequence = []
    for cycle in range(1, cycles + 1):
        sequence.append(units)
        if cycle < 40:
            cmp = 0
        elif cycle < 80:
            cmp = 1
        else:
            cmp = (cycle >> 1) & 1

        # the synchroniser holds the word in reset through the second edge
        if cycle >= 3:
            units = max(units - 1, 0) if cmp else min(units + 1, SIZE)
    return sequence


def icarus_text(sequence):
    return "".join(f"units {units}\n" for units in sequence) + "BENCH PASS\n"


def cosim_text(sequence):
    return "".join(f"cycle {cycle} units {units}\n" for cycle, units in enumerate(sequence, start=1))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(command):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        return 127, str(error)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    output = COSIM / "ldo_ctrl_cosim.txt"
    output.unlink(missing_ok=True)
    cosim = run(["make", "--no-print-directory", "cosim"])
    deck = output.read_text() if output.is_file() else ""

    program = tmp_path_factory.mktemp("icarus") / "ldo_ctrl_tb.vvp"
    icarus = run(["iverilog", "-g2012", "-I", "rtl", "-o", str(program), "tb/ldo_ctrl_tb.v", "rtl/ldo_ctrl.v"])
    if icarus[0] == 0:
        icarus = run(["vvp", "-n", str(program), "+test=pattern"])
    return {"cosim": cosim, "deck": deck, "icarus": icarus}


def cosim_run(runs):
    code, output = runs["cosim"]
    assert code == 0, output
    return cosim_units(runs["deck"])


def icarus_run(runs):
    code, output = runs["icarus"]
    assert code == 0, output
    return icarus_units(output)


# ------------------------------------------------------------------------------
# Co-simulation
# ------------------------------------------------------------------------------
def test_library_ports_in_deck_order(runs):
    code, output = runs["cosim"]
    assert code == 0, output
    assert (COSIM / "ldo_ctrl.so").is_file()

    ports = {}
    for side in ["inputs", "outputs"]:
        header = (COSIM / "ldo_ctrl_obj_dir" / f"{side}.h").read_text()
        ports[side] = [(name, int(msb), int(lsb))
                       for name, msb, lsb in re.findall(r"VL_DATA\(\d*,(\w+),(\d+),(\d+)\)", header)]
    assert ports["inputs"] == [("clk", 0, 0), ("rst_n", 0, 0), ("cmp", 0, 0)]
    assert ports["outputs"] == [("dir_n", 1, 0), ("ctrl", SIZE - 1, 0)]


def test_cosim_matches_icarus(runs):
    icarus, cosim = icarus_run(runs), cosim_run(runs)
    assert len(icarus) == CYCLES
    found = mismatches(icarus, cosim)
    assert not found, "\n".join(found)

    # The Icarus sequence is a reference only while the testbench's own model check passes.
    verdict = runs["icarus"][1].splitlines()
    assert "BENCH PASS" in verdict, "\n".join(verdict[-3:])


def test_cosim_follows_pattern(runs):
    found = mismatches(pattern_units(), cosim_run(runs), "pattern")
    assert not found, "\n".join(found)


# ------------------------------------------------------------------------------
# Parsers
# ------------------------------------------------------------------------------
def test_parsers_read_their_formats():
    sequence = pattern_units()
    assert icarus_units(icarus_text(sequence)) == sequence
    assert cosim_units(cosim_text(sequence)) == sequence
    assert mismatches(sequence, sequence) == []


def test_one_mismatching_cycle_fails_both_ways():
    sequence = pattern_units()
    changed = list(sequence)
    changed[56] += 1
    for reference, value in [(sequence, changed), (changed, sequence)]:
        found = mismatches(icarus_units(icarus_text(reference)), cosim_units(cosim_text(value)))
        assert len(found) == 1 and found[0].startswith("cycle 57:")


def test_truncated_sequence_fails():
    sequence = pattern_units()
    short = icarus_units(icarus_text(sequence[:-1]))
    assert mismatches(sequence, short) and mismatches(short, sequence)
    short = cosim_units(cosim_text(sequence[:-1]))
    assert mismatches(sequence, short) and mismatches(short, sequence)
    with pytest.raises(ValueError):
        cosim_units(cosim_text(sequence)[:-4])
    with pytest.raises(ValueError):
        icarus_units(icarus_text(sequence).replace("BENCH PASS\n", "")[:-2])


@pytest.mark.parametrize("text", ["", "BENCH PASS\n", "units\n", "units 3x\n", "units -1\n", "units 1.0\n",
                                  "units 33\n", "units 4 units 5\n", "\x00\x7funits 2\x00\n", "UNITS 2\n"])
def test_garbled_testbench_output_fails(text):
    with pytest.raises(ValueError):
        icarus_units(text)


@pytest.mark.parametrize("text", ["", "ngspice-45 done\n", "cycle 1 units\n", "cycle 1 units x\n",
                                  "cycle 1 units 33\n", "cycle 2 units 0\n", "cycle 1 units 0\ncycle 1 units 0\n",
                                  "cycle 1 units 0 cycle 2 units 0\n", "cycle 1 units 1e0\n", "\x00cycle 1\n",
                                  "Cycle 1 units 0\n"])
def test_garbled_deck_output_fails(text):
    with pytest.raises(ValueError):
        cosim_units(text)
