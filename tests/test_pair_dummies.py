import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "check" / "dummies"
MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
CELL = "sca_ccpair_half"

# sca::pair_plan with the dummy of one strip end left out, as a text change
# of the generator
LEFT = ("set gates {dummy}\n        set regions [list $first_source $first_source]",
        "set gates {}\n        set regions [list $first_source]")
RIGHT = ("lappend gates dummy\n        lappend regions [lindex $regions end]\n", "")


def build(folder, change=None):
    """The cell drawn by a copy of the generator, with one text change."""
    shutil.copytree(ROOT / "layout", folder / "layout")
    if change:
        library = folder / "layout" / "lib" / "pair.tcl"
        old, new = change
        text = library.read_text()
        assert text.count(old) == 1
        library.write_text(text.replace(old, new))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                          folder / "layout" / "primitives" / f"{CELL}.tcl"],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    layout = folder / "build" / "gds" / f"{CELL}.gds"
    assert layout.is_file() and "Error" not in run.stdout + run.stderr, run.stdout + run.stderr
    return subprocess.run([CHECK, layout, CELL], capture_output=True, text=True)


def test_generator_copy_passes(tmp_path):
    run = build(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip() == f"dummies: 2 strips of {CELL} end in dummies"


@pytest.mark.parametrize("change, end", [(LEFT, "left end"), (RIGHT, "right end")])
def test_generator_without_an_end_dummy_fails(change, end, tmp_path):
    run = build(tmp_path, change)
    assert run.returncode != 0
    assert run.stdout.startswith("dummies: FAIL strip at ")
    assert f"{end}: no dummy" in run.stdout
