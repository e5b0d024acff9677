# ==============================================================================
# test_cosim.py : ldo_ctrl co-simulation against the Icarus pattern run
# ==============================================================================
import importlib.util
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim"

spec = importlib.util.spec_from_file_location("cosim_generate", ROOT / "benches" / "cosim" / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)

# The pattern holds cmp low for FILL cycles and high for FILL, then 40 cycles of
# pairs, and the testbench prints one line at every falling edge but the last.
SIZE, DIRECT = generate.read_params()
FILL = SIZE + 8
CYCLES = 2 * FILL + 39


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


def pattern_cmp(cycle, fill=FILL):
    if cycle < fill:
        return 0
    if cycle < 2 * fill:
        return 1
    return (cycle >> 1) & 1


def pattern_units(cycles=CYCLES, size=SIZE):
    """Units on before each falling edge for the testbench's cmp pattern."""
    units = 0
    sequence = []
    for cycle in range(1, cycles + 1):
        sequence.append(units)
        cmp = pattern_cmp(cycle, size + 8)

        # the synchroniser holds the word in reset through the second edge
        if cycle >= 3:
            units = max(units - 1, 0) if cmp else min(units + 1, size)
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
    assert (COSIM / "ldo_ctrl_cosim.so").is_file()

    ports = {}
    for side in ["inputs", "outputs"]:
        header = (COSIM / "ldo_ctrl_cosim_obj_dir" / f"{side}.h").read_text()
        ports[side] = [(name, int(msb), int(lsb))
                       for name, msb, lsb in re.findall(r"VL_DATA\(\d*,(\w+),(\d+),(\d+)\)", header)]
    assert ports["inputs"] == [("clk", 0, 0), ("rst_n", 0, 0), ("cmp", 0, 0)]

    # port bus_k holds bits 8k up of the bus, and none may reach bit 8 of its port
    nodes = []
    for name, msb, lsb in ports["outputs"]:
        bus, part = name.rsplit("_", 1)
        assert lsb == 0 and msb < 8
        nodes += [f"{bus}{8 * int(part) + bit}" for bit in range(msb, lsb - 1, -1)]
    assert nodes == [f"dir_n{bit}" for bit in reversed(range(DIRECT))] + [f"ctrl{bit}" for bit in reversed(range(SIZE))]
    deck = (COSIM / "ldo_ctrl_cosim.sp").read_text()
    instance = deck.split("ADUT [clk rst_n cmp]", 1)[1].split("ldo_ctrl\n", 1)[0]
    assert re.findall(r"\w+\d+", instance) == nodes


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


def test_pattern_fills_and_empties_the_word():
    units = pattern_units()
    assert max(units) == SIZE and units[FILL - 1] == SIZE and units[2 * FILL - 1] == 0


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


def test_units_up_to_the_word_width_parse():
    assert icarus_units(f"units {SIZE}\n") == [SIZE]
    assert cosim_units(f"cycle 1 units {SIZE}\n") == [SIZE]


@pytest.mark.parametrize("text", ["", "BENCH PASS\n", "units\n", "units 3x\n", "units -1\n", "units 1.0\n",
                                  f"units {SIZE + 1}\n", "units 4 units 5\n", "\x00\x7funits 2\x00\n", "UNITS 2\n"])
def test_garbled_testbench_output_fails(text):
    with pytest.raises(ValueError):
        icarus_units(text)


@pytest.mark.parametrize("text", ["", "ngspice-45 done\n", "cycle 1 units\n", "cycle 1 units x\n",
                                  f"cycle 1 units {SIZE + 1}\n", "cycle 2 units 0\n",
                                  "cycle 1 units 0\ncycle 1 units 0\n", "cycle 1 units 0 cycle 2 units 0\n",
                                  "cycle 1 units 1e0\n", "\x00cycle 1\n", "Cycle 1 units 0\n"])
def test_garbled_deck_output_fails(text):
    with pytest.raises(ValueError):
        cosim_units(text)


# ------------------------------------------------------------------------------
# Params file
# ------------------------------------------------------------------------------
BANNER = "// ldo_ctrl_params.vh : array size of the regulator controller\n\n"


def params_file(folder, size="44", direct="1", extra=""):
    path = folder / "ldo_ctrl_params.vh"
    path.write_text(BANNER + f"`define LDO_CTRL_N {size}\n`define LDO_CTRL_D {direct}\n" + extra)
    return path


@pytest.mark.parametrize("size, direct", [("44", "1"), ("2", "1"), ("56", "2")])
def test_params_read(tmp_path, size, direct):
    assert generate.read_params(params_file(tmp_path, size, direct)) == (int(size), int(direct))


@pytest.mark.parametrize("size, direct, extra", [
    ("1", "1", ""), ("44", "0", ""), ("44", "1x", ""), ("0x2c", "1", ""), ("044", "1", ""), ("-44", "1", ""),
    ("44 // units", "1", ""), ("", "1", ""), ("44", "1", "`define LDO_CTRL_N 44\n"),
    ("44", "1", "`define LDO_CTRL_D 2\n")])
def test_garbled_params_fail(tmp_path, size, direct, extra):
    with pytest.raises(generate.ParamsError):
        generate.read_params(params_file(tmp_path, size, direct, extra))


def test_missing_params_fail(tmp_path):
    for text in [BANNER, BANNER + "`define LDO_CTRL_N 44\n", BANNER + "`define LDO_CTRL_D 1\n"]:
        (tmp_path / "partial.vh").write_text(text)
        with pytest.raises(generate.ParamsError):
            generate.read_params(tmp_path / "partial.vh")
    with pytest.raises(generate.ParamsError):
        generate.read_params(tmp_path / "absent.vh")
    (tmp_path / "binary.vh").write_bytes(b"\xff\xfe`define LDO_CTRL_N 44\n")
    with pytest.raises(generate.ParamsError):
        generate.read_params(tmp_path / "binary.vh")


# ------------------------------------------------------------------------------
# Generated deck
# ------------------------------------------------------------------------------
def deck_cmp(text):
    """cmp of every cycle from the deck's PWL points, 0 before the first edge."""
    edges = re.findall(r"\{cmp_time\((\d+)\) - edge / 2\} (0|\{vdd\}) \{cmp_time\(\1\) \+ edge / 2\} (0|\{vdd\})",
                       text)
    changes = {int(cycle): (new == "{vdd}") for cycle, old, new in edges if old != new}
    level, levels = 0, []
    for cycle in range(1, max(changes) + 1):
        level = changes.get(cycle, level)
        levels.append(int(level))
    return levels, len(edges)


@pytest.mark.parametrize("size, direct", [(44, 1), (45, 2), (32, 2), (70, 9)])
def test_deck_follows_size_and_pattern(tmp_path, size, direct):
    assert generate.main(["--params", str(params_file(tmp_path, size, direct)), str(tmp_path)]) == 0
    text = (tmp_path / "ldo_ctrl_cosim.sp").read_text()
    assert text.startswith("* ldo_ctrl_cosim.sp")
    assert "Generated by benches/cosim/generate.py" in "".join(text.splitlines(keepends=True)[:4])

    cycles = 2 * (size + 8) + 39
    assert f".param cycles = {cycles}\n" in text
    assert f"while bit < {size}\n" in text and f"let units = {size} - ones\n" in text

    # every node once in the instance and once in each side of the bridge
    nodes = re.findall(r"\b(v?)(ctrl|dir_n)(\d+)\b", text.split("AINPUTS", 1)[1].split(".model", 1)[0])
    expected = {("", "ctrl", str(bit)) for bit in range(size)} | {("v", "ctrl", str(bit)) for bit in range(size)}
    expected |= {("", "dir_n", str(bit)) for bit in range(direct)}
    assert set(nodes) == expected
    assert len(nodes) == 3 * size + direct

    levels, edges = deck_cmp(text)
    assert edges == sum(1 for cycle in range(1, len(levels) + 1)
                        if pattern_cmp(cycle, size + 8) != pattern_cmp(cycle - 1, size + 8))
    assert levels == [pattern_cmp(cycle, size + 8) for cycle in range(1, len(levels) + 1)]
    assert len(levels) >= cycles - 2


@pytest.mark.parametrize("size, direct", [(44, 1), (8, 9), (70, 2)])
def test_wrapper_splits_the_buses_into_bytes(tmp_path, size, direct):
    assert generate.main(["--params", str(params_file(tmp_path, size, direct)), str(tmp_path)]) == 0
    text = (tmp_path / "ldo_ctrl_cosim.v").read_text()
    declared = re.findall(r"output wire \[(\d+):0\] (\w+)_(\d+)", text)
    assigned = re.findall(r"assign (\w+)_(\d+) += (\w+)\[(\d+):(\d+)\];", text)
    assert [(bus, part) for _, bus, part in declared] == [(bus, part) for bus, part, *_ in assigned]
    assert [bus for _, bus, _ in declared] == ["dir_n"] * -(-direct // 8) + ["ctrl"] * -(-size // 8)

    bits = []
    for (msb, bus, part), (_, _, source, high, low) in zip(declared, assigned):
        assert source == bus and int(low) == 8 * int(part) and int(high) - int(low) == int(msb) < 8
        bits += [f"{bus}{bit}" for bit in range(int(high), int(low) - 1, -1)]
    assert bits == [f"dir_n{bit}" for bit in reversed(range(direct))] + [f"ctrl{bit}" for bit in reversed(range(size))]


def test_nothing_written_from_garbled_params(tmp_path, capsys):
    assert generate.main(["--params", str(params_file(tmp_path, "44", "0")), str(tmp_path)]) == 1
    assert not list(tmp_path.glob("ldo_ctrl_cosim.*"))
    assert "LDO_CTRL_D" in capsys.readouterr().err
