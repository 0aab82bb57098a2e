import re
import subprocess
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def extract(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing"
    run = subprocess.run(
        ["signoff", "extract", "signoff/sca_puf.toml", cell],
        cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def devices(netlist, cell):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text().lower())
    found = Counter()
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words and words[0].startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "xm":
            model = [word for word in words if "=" not in word][-1]
            size = {name: round(float(value), 6)
                    for name, value in (word.split("=") for word in words if "=" in word)}

            # drain and source in either order
            ends = tuple(sorted([(size["ad"], size["pd"]), (size["as"], size["ps"])]))
            found[model, size["w"], size["l"], ends] += 1
    return found
