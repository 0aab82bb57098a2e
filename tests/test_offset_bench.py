import re
import subprocess
from pathlib import Path

import pytest

from scapuf.study import read_challenges

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset.sp"
SEARCH = ROOT / "benches" / "offset" / "search"
ARRAY = ROOT / "benches" / "offset" / "array"
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "offset_ideal_comparator.spice"
LOG = CASES / "offset_search.txt"
EXTRACTED = ROOT / "build" / "extracted" / "sca_comparator.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def search(log):
    run = subprocess.run([SEARCH, log], capture_output=True, text=True)
    return run, {name: float(value) for name, value in FIGURE.findall(run.stdout)}


def bench(tmp_path, netlist, deck_text=None, name="run"):
    """The offset deck on a netlist of our own at tt without mismatch, then
    the search on its log."""
    deck = DECK
    if deck_text is not None:
        deck = tmp_path / f"{name}.sp"
        deck.write_text(deck_text)
    folder = tmp_path / name
    run = subprocess.run([ROOT / "benches" / "run_deck", deck, netlist, "tt", "27", "1.8", folder],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr
    return search(folder / "run.log")


def ideal(tmp_path, offset):
    text, count = re.subn(r"offset=0$", f"offset={offset}", IDEAL.read_text(), flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "ideal.spice"
    path.write_text(text)
    return path


def edited(tmp_path, old, new, count=1):
    text = LOG.read_text()
    assert text.count(old) == count, old
    path = tmp_path / "edited.log"
    path.write_text(text.replace(old, new))
    return path


# offsets off the 0.1 mV grid of the last interval, of both signs
@pytest.mark.parametrize("offset", [0.00237, -0.00237, 0.0813])
def test_known_offset_found(offset, tmp_path):
    run, figures = bench(tmp_path, ideal(tmp_path, offset))
    assert run.returncode == 0, run.stderr
    assert figures["vos_mv"] == pytest.approx(1000 * offset, abs=0.05)


def test_step_count_too_small_gives_no_figure(tmp_path):
    text = DECK.read_text()
    assert text.count("set steps = 11\n") == 1
    run, figures = bench(tmp_path, ideal(tmp_path, 0.00237), text.replace("set steps = 11\n", "set steps = 10\n"))
    assert run.returncode != 0
    assert "vos_mv" not in figures
    assert "10 steps over 204.8 mV leave 0.2 mV, not 0.1 mV" in run.stderr


@pytest.mark.parametrize("offset", [0.11, -0.11])
def test_offset_beyond_the_range_gives_no_figure(offset, tmp_path):
    run, figures = bench(tmp_path, ideal(tmp_path, offset))
    assert run.returncode != 0
    assert "vos_mv" not in figures
    assert "beyond the search range" in run.stderr


def test_committed_log_gives_its_offset():
    run, figures = search(LOG)
    assert run.returncode == 0, run.stderr
    assert figures == {"vos_mv": -2.35}


def test_missing_log_fails(tmp_path):
    run, figures = search(tmp_path / "run.log")
    assert run.returncode != 0 and not figures
    assert "no log" in run.stderr


@pytest.mark.parametrize("old, new, says", [
    ("offset step 4 trial -0.0128 outp 0 outn 1.8 supply 1.8", "offset step 4 trial -0.0128 outp 0 outn", "garbled step line"),
    ("offset step 4 trial -0.0128 outp 0 outn 1.8", "offset step 4 trial -0.0128 outp 0 outn 1.8x", "garbled step line"),
    ("offset search half_range 0.1024 steps 11", "offset search half_range 0.1024", "garbled search line"),
    ("offset step 11 trial -0.0023 outp 1.8 outn 0 supply 1.8\n", "", "ran 10 of its 11 steps"),
    ("offset step 5 trial", "offset step 6 trial", "step 6 where step 5 was due"),
    ("trial -0.0128", "trial -0.0127", "not the middle"),
    ("offset step 9 trial -0.002 outp 1.8 outn 0", "offset step 9 trial -0.002 outp 0 outn 1.8", "not the middle"),
    ("offset step 9 trial -0.002 outp 1.8 outn 0", "offset step 9 trial -0.002 outp 1.8 outn 1.8", "decided nothing"),
    ("offset step 9 trial -0.002 outp 1.8 outn 0", "offset step 9 trial -0.002 outp 1.34 outn 0", "decided nothing"),
    ("offset step 9 trial -0.002 outp 1.8 outn 0", "offset step 9 trial -0.002 outp 1.8 outn 0.46", "decided nothing"),
    ("offset step 8 trial -0.0024 outp 0 outn 1.8", "offset step 8 trial -0.0024 outp 0.46 outn 1.8", "decided nothing"),
    ("offset search", "Error: offset search", "ngspice"),
])
def test_garbled_log_fails(old, new, says, tmp_path):
    run, figures = search(edited(tmp_path, old, new))
    assert run.returncode != 0 and not figures
    assert says in run.stderr


# a decision just inside both bounds, of either sign
def test_late_decisions_count(tmp_path):
    path = edited(tmp_path, "offset step 9 trial -0.002 outp 1.8 outn 0", "offset step 9 trial -0.002 outp 1.36 outn 0.44")
    text = path.read_text()
    old = "offset step 8 trial -0.0024 outp 0 outn 1.8"
    assert text.count(old) == 1
    path.write_text(text.replace(old, "offset step 8 trial -0.0024 outp 0.44 outn 1.36"))
    run, figures = search(path)
    assert run.returncode == 0, run.stderr
    assert figures == {"vos_mv": -2.35}


def test_log_without_search_fails(tmp_path):
    path = tmp_path / "empty.log"
    path.write_text("Circuit: * offset\n")
    run, figures = search(path)
    assert run.returncode != 0 and not figures
    assert "no search" in run.stderr


def test_fallback_fails(tmp_path):
    path = tmp_path / "fallback.log"
    path.write_text(LOG.read_text() + "Transient op started\n")
    run, figures = search(path)
    assert run.returncode != 0 and not figures


# A source in series with one input moves the comparator's threshold by its
# own value, in the sense of that input.
@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make netlists"
    folder = tmp_path_factory.mktemp("planted")
    text = DECK.read_text()
    line = "xdut ina inb clk outp outn vdd 0 sca_comparator\n"
    assert text.count(line) == 1
    decks = {"plain": text,
             "ina": text.replace(line, "vplant ina ina_planted 3m\n" + line.replace(" ina ", " ina_planted ")),
             "inb": text.replace(line, "vplant inb inb_planted 3m\n" + line.replace(" inb ", " inb_planted "))}
    found = {}
    for name, deck in decks.items():
        run, figures = bench(folder, EXTRACTED, deck, name)
        assert run.returncode == 0, run.stderr
        found[name] = figures["vos_mv"]
    return found


@pytest.mark.parametrize("side, shift", [("ina", 3.0), ("inb", -3.0)])
def test_planted_offset_found(planted, side, shift):
    assert planted[side] - planted["plain"] == pytest.approx(shift, abs=0.2)


def test_committed_array_point_is_the_generators(tmp_path):
    run = subprocess.run([ARRAY], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout == (ROOT / "benches" / "offset" / "array.spice").read_text()


def test_array_point_without_netlist_fails(tmp_path):
    run = subprocess.run([ARRAY, tmp_path / "none.spice"], capture_output=True, text=True)
    assert run.returncode != 0 and not run.stdout
    assert "cannot read" in run.stderr


def test_array_point_without_twin_arrays_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt sca_other a b\nr1 a b 1k\n.ends\n")
    run = subprocess.run([ARRAY, netlist], capture_output=True, text=True)
    assert run.returncode != 0 and not run.stdout


# Second simulation of the capacitance. A charge of 1 fC is put on outa over
# 10 ns, since a 1 ns pulse reads about 5 % low, and the step is read 90 ns later.
def test_array_capacitance_from_a_charge_step(tmp_path):
    twin = ROOT / "build" / "extracted" / "sca_twin_array.spice"
    assert twin.is_file(), f"{twin} is missing: run make netlists"
    committed = (ROOT / "benches" / "offset" / "array.spice").read_text()
    farads = float(re.search(r"array_farads=(\S+)", committed)[1])
    header = subprocess.run([ROOT / "benches" / "header", "tt", "27", "1.8"], capture_output=True, text=True, check=True)
    challenge = read_challenges()[0]
    sources = [f"vc{bit} c{bit} 0 {{vdd}}" if value == "1" else f"vc{bit} c{bit} 0 0" for bit, value in enumerate(challenge)]
    bits = " ".join(f"c{bit}" for bit in range(16))
    deck = tmp_path / "charge.sp"
    deck.write_text("\n".join([
        "* charge step", *header.stdout.splitlines()[1:], f".include {twin}", "vdd vdd 0 {vdd}", "vvg vg 0 0",
        *sources, f"xtwin outa outb vg {bits} vdd 0 sca_twin_array", "ipulse 0 outa pulse(0 0.1u 1n 1p 1p 10n 1)",
        ".control", "option noopiter abstol=1e-15", "tran 100p 100n", "let step = v(outa)[length(v(outa)) - 1] - v(outa)[0]",
        "print step", ".endc", ".end", ""]))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    run = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True)
    assert "Transient op started" not in run.stdout, run.stdout[-2000:]
    step = float(re.search(r"^step = (\S+)", run.stdout, re.MULTILINE)[1])
    assert 1e-15 / step * 1e15 == pytest.approx(farads * 1e15, rel=0.05)
