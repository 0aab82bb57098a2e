import re
import subprocess
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def extract(cell, folder):
    # Signoff's own folders would be shared: a second run at once on its
    # output folder fails, and build/extracted, which other tests read, is
    # rewritten. So each call writes into a folder of its own.
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing"
    run = subprocess.run(
        ["signoff", "extract", "signoff/sca_puf.toml", cell, "-j", "1",
         "--out", folder / "signoff", "--to", folder / "extracted"],
        cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "extracted" / f"{cell}.spice"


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


def transistors(path, models):
    """Transistors of a flat netlist as (drain, gate, source, body, model, values)."""
    found = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            raise AssertionError(f"continuation line in {path}: {line}")
        words = line.split()
        if len(words) < 6 or words[5] not in models:
            continue
        values = {key: float(value) for key, value in (word.split("=", 1) for word in words[6:])}
        found.append((*words[1:6], values))
    return found


def junctions(found):
    """Junction area and perimeter on each net."""
    result = {}
    for drain, _gate, source, _body, _model, values in found:
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            total = result.setdefault(net, [0.0, 0.0])
            total[0] += values[area]
            total[1] += values[perimeter]
    return result


def capacitors(path):
    """Capacitor lines of an extracted netlist as (net, net, F)."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make netlists")
    found = []
    for line in path.read_text().splitlines():
        if line[:1] not in ("C", "c"):
            continue
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"unparsed capacitor line in {path}: {line}")
        found.append((words[1], words[2], float(words[3])))
    return found


def wiring(path):
    """Extracted capacitance on each net, in F, summed over every capacitor line."""
    result = {}
    for first, second, value in capacitors(path):
        for net in (first, second):
            result[net] = result.get(net, 0.0) + value
    return result


def couplings(path):
    """Extracted capacitance between each two nets, in F, keyed by the sorted pair."""
    result = {}
    for first, second, value in capacitors(path):
        key = tuple(sorted((first, second)))
        result[key] = result.get(key, 0.0) + value
    return result


def mirror_differences(found, mirror):
    """Difference in F between each coupling and its mirror image's, keyed by
    both pairs of nets; mirror maps a net to its image, and any other net is
    its own image."""
    image = lambda net: mirror.get(net, net)
    result = {}
    for key, value in found.items():
        other = tuple(sorted(image(net) for net in key))
        if other != key and (other, key) not in result:
            result[key, other] = abs(value - found.get(other, 0.0))
    return result


def unbalance(totals, first, second):
    return abs(totals[first] - totals[second]) / max(totals[first], totals[second])
