import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

import pytest

from scapuf.model import _logical_lines

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
DEVICE = re.compile(r"sky130_fd_pr__\w+")
SETTING = re.compile(r"\s*=\s*")

# planted files that set a parameter the kit does not declare
PLANTED = {"tests/cases/delvto_on_instance.spice", "tests/cases/misspelled_length.spice"}


class ParameterError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def declared(device, folder=KIT):
    """The parameter names of the .param lines of the kit's subcircuit,
    which are all that ngspice takes from an instance line."""
    path = folder / f"{device}__tt.pm3.spice"
    if not path.is_file():
        raise ParameterError(f"no kit file {path}")
    lines = logical_lines(path.read_text())
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", device]:
            names = set()
            for inner in lines[number + 1:]:
                if not inner.startswith(".param"):
                    break
                names |= {name.lower() for name in re.findall(r"(\w+)\s*=", inner)}
            if not names:
                raise ParameterError(f"{path}: {device} declares no parameters")
            return names
    raise ParameterError(f"{path}: no subcircuit {device}")


def logical_lines(text):
    try:
        return _logical_lines(text)
    except ValueError as error:
        raise ParameterError(str(error)) from None


def undeclared(text, folder=KIT):
    """(instance, parameter) for every kit device instance line that sets a
    parameter that its subcircuit does not declare."""
    found = []
    control = False
    for line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        if control or not lowered.startswith("x"):
            continue
        words = SETTING.sub("=", lowered).split()
        models = [word for word in words[1:] if "=" not in word]
        if not models or not DEVICE.fullmatch(models[-1]):
            continue
        names = declared(models[-1], folder)
        for word in words[1:]:
            if "=" in word and word.split("=")[0] not in names:
                found.append((words[0], word.split("=")[0]))
    return found


def project_netlists(tmp_path):
    """Every committed deck, case and schematic, the extracted netlists, and
    the netlists that the generators write."""
    listed = subprocess.run(["git", "ls-files", "*.sp", "*.spice"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.split()
    paths = {name: ROOT / name for name in listed}
    extracted = sorted((ROOT / "build" / "extracted").glob("*.spice"))
    if not listed or not extracted:
        raise ParameterError("no committed netlists, or no extracted ones; run make first")
    paths.update({f"build/extracted/{path.name}": path for path in extracted})
    for name, command in {
        "twin.spice": ["tclsh", ROOT / "benches" / "array_study" / "twin.tcl", "64", "6"],
        "array_case.sp": ["tclsh", ROOT / "tests" / "array_case.tcl", "2", "2", "4", "0.25", "1", "40"],
        "switch.spice": ["tclsh", ROOT / "benches" / "switch_study" / "netlist.tcl", "6", "0.18", "0.42"],
    }.items():
        written = tmp_path / name
        written.write_text(subprocess.run(command, capture_output=True, text=True, check=True).stdout)
        paths[name] = written
    return paths


def test_only_planted_files_set_undeclared_parameters(tmp_path):
    paths = project_netlists(tmp_path)
    found = {name: undeclared(path.read_text()) for name, path in paths.items()}
    offending = {name for name, items in found.items() if items}
    assert offending == PLANTED, {name: found.get(name) for name in offending ^ PLANTED}


def test_planted_delvto_is_found():
    assert undeclared((CASES / "delvto_on_instance.spice").read_text()) == [("xshifted", "delvto")]


def test_clean_case_passes():
    assert undeclared((CASES / "array_2x1_high.sp").read_text()) == []


def test_spaced_setting_is_read():
    line = "x1 a 0 b 0 sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15 delvto = 0.1\n"
    assert undeclared(line) == [("x1", "delvto")]


def test_own_subcircuit_parameters_are_not_checked():
    assert undeclared("x1 a b sca_unit flavour=1\n") == []


@pytest.mark.parametrize("text, message", [
    ("x1 a 0 b 0 sky130_fd_pr__nokit_device w=0.42\n", "no kit file"),
    ("+ w=0.42\n", "nothing to continue"),
])
def test_unreadable_input_fails(text, message):
    with pytest.raises(ParameterError, match=message):
        undeclared(text)


def test_kit_file_without_the_subcircuit_fails(tmp_path):
    (tmp_path / "sky130_fd_pr__nfet_01v8__tt.pm3.spice").write_text(".subckt other d g s b\n.param w=1\n.ends\n")
    with pytest.raises(ParameterError, match="no subcircuit"):
        declared("sky130_fd_pr__nfet_01v8", tmp_path)


def test_kit_subcircuit_without_parameters_fails(tmp_path):
    (tmp_path / "sky130_fd_pr__nfet_01v8__tt.pm3.spice").write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends\n")
    with pytest.raises(ParameterError, match="declares no parameters"):
        declared("sky130_fd_pr__nfet_01v8", tmp_path)


def test_kit_declares_the_drawn_sizes():
    assert {"w", "l", "ad", "as", "pd", "ps", "mult"} <= declared("sky130_fd_pr__nfet_01v8")
    assert "delvto" not in declared("sky130_fd_pr__pfet_01v8")
