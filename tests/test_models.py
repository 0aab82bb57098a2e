import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import cores

ROOT = Path(__file__).resolve().parent.parent
GENERATE = ROOT / "benches" / "models" / "generate"
GENERATED = Path(os.environ["SCAPUF_MODELS"])

# the locked corners, then the mismatch sections at one of them each
POINTS = {"tt": ("tt", "27", "1.8"), "tt_low": ("tt", "27", "1.62"), "ss_cold": ("ss", "-40", "1.71"),
          "ss_hot": ("ss", "85", "1.71"), "ff_cold": ("ff", "-40", "1.89"), "ff_hot": ("ff", "85", "1.89"),
          "lowv": ("ss", "-40", "1.62"), "tt_mm": ("tt_mm", "27", "1.8"), "ss_mm": ("ss_mm", "-40", "1.71"),
          "ff_mm": ("ff_mm", "85", "1.89")}

# every size that the project draws, in weak and strong inversion, with a
# back bias on the nfets and an inverter for a solved node
DECK = """* model library comparison
.option seed=1
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vweak weak 0 0.3
vback back 0 -0.2
vin in 0 0.8
xinvp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xinvn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
"""
SIZES = [("n", "0.42", "0.15"), ("n", "1", "0.15"), ("n", "0.42", "0.18"),
         ("p", "2", "0.5"), ("p", "1", "0.15"), ("p", "0.42", "0.15")]
for index, (kind, width, length) in enumerate(SIZES):
    for gate in ("weak", "vdd"):
        name = f"{kind}{index}{gate}"
        if kind == "n":
            DECK += (f"v{name} half d{name} 0\n"
                     f"x{name} d{name} {gate} 0 back sky130_fd_pr__nfet_01v8 w={width} l={length}\n")
        else:
            source = "vdd" if gate == "weak" else "half"
            DECK += (f"v{name} d{name} 0 0\n"
                     f"x{name} d{name} {'0' if gate == 'vdd' else 'pweak'} {source} {source} "
                     f"sky130_fd_pr__pfet_01v8 w={width} l={length}\n")
DECK += "vpweak pweak vdd -0.3\n"
DECK += ".control\nop\nprint v(out) " + " ".join(
    f"i(v{kind}{index}{gate})" for index, (kind, _, _) in enumerate(SIZES) for gate in ("weak", "vdd")) + "\n.endc\n.end\n"


def environment(library=None):
    values = dict(os.environ)
    values.pop("SCAPUF_MODELS")
    if library is not None:
        values["SCAPUF_MODELS"] = str(library)
    return values


def run_deck(folder, deck_text, library, process, temperature="27", supply="1.8"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    (folder / "empty.spice").write_text("* nothing\n")
    return subprocess.run([ROOT / "benches" / "run_deck", folder / "deck.sp", folder / "empty.spice", process,
                           temperature, supply, folder / "run"], capture_output=True, text=True,
                          env=environment(library))


def printed(folder, corner, library):
    run = run_deck(folder, DECK, library, *POINTS[corner])
    assert run.returncode == 0, run.stdout + run.stderr
    lines = [line for line in run.stdout.splitlines() if " = " in line and line.split()[0][:2] in ("v(", "i(")]
    assert len(lines) == 1 + 2 * len(SIZES), run.stdout
    return lines


# Its tests keep to one worker, so that the simulations run once.
@pytest.fixture(scope="module")
def solved(tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    jobs = [(corner, name, library) for corner in POINTS for name, library in (("kit", None), ("generated", GENERATED))]
    with ThreadPoolExecutor(cores.own_share()) as pool:
        lines = pool.map(lambda job: printed(folder / f"{job[0]}_{job[1]}", job[0], job[2]), jobs)
        return {(corner, name): result for (corner, name, _), result in zip(jobs, lines)}


@pytest.mark.xdist_group("models_solved")
@pytest.mark.parametrize("corner", POINTS)
def test_generated_library_prints_the_kits_digits(solved, corner):
    assert solved[corner, "generated"] == solved[corner, "kit"]


@pytest.mark.xdist_group("models_solved")
def test_the_mismatch_sections_draw(solved):
    assert solved["tt_mm", "kit"] != solved["tt", "kit"]


def fake_kit(folder, device_text=".subckt sky130_fd_pr__nfet_01v8 d g s b\nm1 d g s b model\n.ends\n"):
    (folder / "continuous").mkdir(parents=True)
    (folder / "continuous" / "parameters.spice").write_text(
        "* corner values\n.param\n+ first = 1\n* between continuation lines\n\n+ second = 2\n")
    (folder / "continuous" / "models.spice").write_text(
        ".subckt sky130_fd_pr__nfet_20v0 d g s b\n.param inner = 3\n.ends\n"
        ".model legacy nmos level=54\n+ vth0 = 0.5\n" + device_text + ".param after = 4\n")
    (folder / "sky130.lib.spice").write_text(
        "* library\n.lib tt\n.param mc_mm_switch=0\n.include continuous/parameters.spice\n"
        ".include \"continuous/models.spice\"\n.endl tt\n\n.lib ss\n.param mc_mm_switch=0\n.endl ss\n")
    return folder / "sky130.lib.spice"


def generate(library, output, sections="tt", devices="sky130_fd_pr__nfet_01v8"):
    return subprocess.run([GENERATE, library, output, sections, devices], capture_output=True, text=True)


def test_generator_keeps_parameters_and_the_named_devices(tmp_path):
    output = tmp_path / "models.spice"
    run = generate(fake_kit(tmp_path / "kit"), output)
    assert run.returncode == 0, run.stderr
    text = output.read_text()
    assert "+ first = 1\n+ second = 2" in text
    assert ".subckt sky130_fd_pr__nfet_01v8 d g s b\nm1 d g s b model\n.ends" in text
    assert "nfet_20v0" not in text and "inner" not in text and "legacy" not in text
    assert text.index("second") < text.index("nfet_01v8 d g") < text.index("after = 4")
    assert text.rstrip().endswith(".endl tt")


@pytest.mark.parametrize("sections, devices, message", [
    ("sf", "sky130_fd_pr__nfet_01v8", "has no section sf"),
    ("tt ss", "sky130_fd_pr__nfet_01v8", "the section ss of"),
    ("tt", "sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8", "defines no sky130_fd_pr__pfet_01v8"),
])
def test_generator_fails_on_what_the_kit_lacks(tmp_path, sections, devices, message):
    run = generate(fake_kit(tmp_path / "kit"), tmp_path / "models.spice", sections, devices)
    assert run.returncode == 1 and message in run.stderr
    assert not (tmp_path / "models.spice").exists()


def test_generator_fails_on_a_garbled_kit(tmp_path):
    library = fake_kit(tmp_path / "kit", ".subckt sky130_fd_pr__nfet_01v8 d g s b\nm1 d g s b model\n")
    run = generate(library, tmp_path / "models.spice")
    assert run.returncode == 1 and "ends inside the subcircuit" in run.stderr

    (tmp_path / "kit" / "continuous" / "parameters.spice").write_text("+ first = 1\n")
    run = generate(library, tmp_path / "models.spice")
    assert run.returncode == 1 and "begins with a continuation line" in run.stderr

    (tmp_path / "kit" / "continuous" / "parameters.spice").write_text("r1 a b 1k\n")
    run = generate(library, tmp_path / "models.spice")
    assert run.returncode == 1 and "cannot read 'r1 a b 1k'" in run.stderr


def test_generator_fails_on_a_wrong_kit_path(tmp_path):
    run = generate(tmp_path / "nokit" / "sky130.lib.spice", tmp_path / "models.spice")
    assert run.returncode == 1 and "cannot read" in run.stderr

    library = fake_kit(tmp_path / "kit")
    (tmp_path / "kit" / "continuous" / "parameters.spice").unlink()
    run = generate(library, tmp_path / "models.spice")
    assert run.returncode == 1 and "parameters.spice" in run.stderr


def test_run_deck_names_a_device_that_the_generated_library_lacks(tmp_path):
    deck = "* lvt\nx1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\nvd d 0 0.1\nvg g 0 0.3\n.op\n.end\n"
    run = run_deck(tmp_path, deck, GENERATED, "tt")
    assert run.returncode == 2
    assert "defines no sky130_fd_pr__nfet_01v8_lvt" in run.stderr


def test_run_deck_and_header_fail_on_a_missing_section_or_library(tmp_path):
    deck = "* plain\nx1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nvd d 0 0.1\nvg g 0 0.3\n.op\n.end\n"
    run = run_deck(tmp_path, deck, GENERATED, "sf")
    assert run.returncode == 2 and "has no section sf" in run.stderr
    run = run_deck(tmp_path, deck, tmp_path / "nokit.lib.spice", "tt")
    assert run.returncode == 2 and "no model library" in run.stderr

    header = subprocess.run([ROOT / "benches" / "header", "sf", "27", "1.8"], capture_output=True, text=True,
                            env=environment(GENERATED))
    assert header.returncode == 2 and "has no section sf" in header.stderr
