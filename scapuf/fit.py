"""Fit of the hand model to the ngspice sweeps of benches/fit.

Usage: python3 -m scapuf.fit [DATA_FOLDER]
Writes scapuf/parameters.txt and prints the fit table of the device fit report.
"""
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from scapuf.model import Channel, Corner, Junction, channel_current, junction_current

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "benches" / "fit" / "data"
PARAMETERS = Path(__file__).resolve().parent / "parameters.txt"
CORNERS = {"tt": 27.0, "ss_cold": -40.0, "ss_hot": 85.0, "ff_cold": -40.0, "ff_hot": 85.0, "ss_reference": 27.0,
           "ff_reference": 27.0}
SWEEPS = ["gate_0.02", "gate_0.05", "gate_0.1", "gate_0.3", "gate_0.9", "gate_1.8",
          "gate_0.05_body_-0.2", "gate_1.8_body_-0.2", "gate_0.05_body_-0.4", "gate_1.8_body_-0.4", "drain", "body_0.05", "body_0.3", "body_1.8", "junction"]

# the drawn regions of benches/fit/devices.spice
LONE = (0.1197, 1.41)
JUNCTIONS = [(0.1197, 1.41), (0.0441, 0.63), (4.0, 8.0)]

# constant-current threshold, I_S = 100 nA x W / L
SPECIFIC = 1e-7 * 0.42 / 0.15


class FitError(RuntimeError):
    pass


def read_sweeps(path):
    """{sweep: {column: values}} from one generated data file."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no sweep file {path}")
    sweeps = {}
    columns = None
    name = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if line.startswith("# sweep "):
            name = words[2]
            columns = None
            sweeps[name] = {}
        elif line.startswith("#"):
            continue
        elif name is None:
            raise FitError(f"{path}:{number}: data before any sweep heading")
        elif columns is None:
            columns = words
            sweeps[name] = {column: [] for column in columns}
        else:
            if len(words) != len(columns):
                raise FitError(f"{path}:{number}: {len(words)} values for {len(columns)} columns")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise FitError(f"{path}:{number}: unreadable value in {line!r}") from None
            for column, value in zip(columns, values):
                sweeps[name][column].append(value)
    missing = [sweep for sweep in SWEEPS if not sweeps.get(sweep) or not sweeps[sweep].get("v-sweep")]
    if missing:
        raise FitError(f"{path}: missing or empty sweeps {', '.join(missing)}")
    return {sweep: {column: np.array(values) for column, values in table.items()} for sweep, table in sweeps.items()}


def fit_junction(sweeps, temperature):
    table = sweeps["junction"]
    voltage = table["v(jd)"]
    measured = [table[f"i(vjb{k})"] for k in (1, 2, 3)]

    def residual(values):
        junction = Junction(10 ** values[0], 10 ** values[1], values[2], values[3])
        return np.concatenate([
            np.log10(junction_current(junction, temperature, voltage, area, perimeter)[0] / current)
            for (area, perimeter), current in zip(JUNCTIONS, measured)])

    guess_area = math.log10(measured[2][-1] / 4.0 / 2)
    result = least_squares(residual, [guess_area, guess_area - 1, 0.2, 1.0],
                           bounds=([-40, -40, 0, 0.5], [-5, -5, 0.6, 2]))
    if not result.success:
        raise FitError(f"junction fit at {temperature} C: {result.message}")
    values = result.x
    return Junction(10 ** values[0], 10 ** values[1], values[2], values[3]), residual(values)


def channel_points(sweeps, current_column):
    """Gate, drain and bulk voltages with the measured source current of one
    device, the source held at 0 V."""
    gate, drain, bulk, current = [], [], [], []
    for name in SWEEPS[:-1]:
        table = sweeps[name]
        gate.append(table["v(g)"])
        drain.append(table["v(d)"])
        bulk.append(table["v(b)"])
        current.append(table[current_column])
    return tuple(np.concatenate(values) for values in (gate, drain, bulk, current))


def fit_channel(sweeps, current_column, junction, temperature):
    """The source supply reads the channel less the source junction, which a
    bulk below 0 V biases in reverse. The fitted junction is added back, and
    points where it is more than ten times the channel are left out."""
    gate, drain, bulk, measured = channel_points(sweeps, current_column)
    leaking = junction_current(junction, temperature, -bulk, *LONE)[0]
    flowing = measured + leaking
    kept = flowing > leaking / 10
    if not np.any(kept):
        raise FitError(f"{current_column}: the junction swamps every point")
    gate, drain, bulk, flowing = gate[kept], drain[kept], bulk[kept], flowing[kept]

    def residual(values):
        channel = Channel(SPECIFIC, *values)
        modelled = channel_current(channel, gate, drain, 0.0, bulk)[0]
        return np.log10(np.maximum(modelled, 1e-300) / flowing)

    index = np.argmin(np.abs(gate) + np.abs(drain - 0.9) + np.abs(bulk))
    slope = 0.09
    guess = [slope * math.log10(SPECIFIC / flowing[index]), slope, 0.0, 0.0, 0.1, 1.0, 0.0, 0.3, 0.6, 1.4]
    result = least_squares(residual, guess, x_scale=[0.01, 0.01, 0.1, 0.1, 0.01, 0.1, 0.1, 0.1, 0.1, 0.1],
                           bounds=([0.2, 0.03, -0.5, -2, 0, 0.05, -5, 0, 0.1, 0.2],
                                   [1.2, 0.2, 0.5, 2, 1, 20, 5, 3, 3, 3]))
    if not result.success:
        raise FitError(f"{current_column} fit at {temperature} C: {result.message}")
    return Channel(SPECIFIC, *result.x), residual(result.x)


def fit_corner(name, path):
    temperature = CORNERS[name]
    sweeps = read_sweeps(path)
    junction, junction_error = fit_junction(sweeps, temperature)
    minimum, minimum_error = fit_channel(sweeps, "i(vs)", junction, temperature)
    segment, segment_error = fit_channel(sweeps, "i(vss)", junction, temperature)
    corner = Corner(name, temperature, minimum, segment, junction)
    errors = {"minimum": minimum_error, "segment": segment_error, "junction": junction_error}
    return corner, errors


def percent(log_error):
    return 100 * (10 ** np.abs(log_error) - 1)


CHANNEL_FIELDS = ["specific", "threshold", "slope", "slope_drain", "slope_body", "dibl", "dibl_voltage", "dibl_body", "body",
                  "surface", "ideality"]
JUNCTION_FIELDS = ["area", "perimeter", "gate_edge", "emission"]


def write_parameters(corners, path=PARAMETERS):
    lines = ["# fitted hand-model parameters, generated by python3 -m scapuf.fit",
             "# corner temperature geometry " + " ".join(CHANNEL_FIELDS),
             "# corner temperature junction " + " ".join(JUNCTION_FIELDS)]
    for corner in corners:
        for geometry in ("minimum", "segment"):
            channel = getattr(corner, geometry)
            values = " ".join(f"{getattr(channel, field):.6e}" for field in CHANNEL_FIELDS)
            lines.append(f"{corner.name} {corner.temperature:g} {geometry} {values}")
        values = " ".join(f"{getattr(corner.junction, field):.6e}" for field in JUNCTION_FIELDS)
        lines.append(f"{corner.name} {corner.temperature:g} junction {values}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path=PARAMETERS):
    """{corner name: Corner} from the generated parameter file."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no parameter file {path}; run python3 -m scapuf.fit")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            name, temperature, kind, values = words[0], float(words[1]), words[2], [float(word) for word in words[3:]]
        except (IndexError, ValueError):
            raise FitError(f"{path}:{number}: unreadable line {line!r}") from None
        fields = JUNCTION_FIELDS if kind == "junction" else CHANNEL_FIELDS
        if kind not in ("minimum", "segment", "junction") or len(values) != len(fields):
            raise FitError(f"{path}:{number}: unreadable line {line!r}")
        entry = found.setdefault(name, {"temperature": temperature})
        entry[kind] = Junction(*values) if kind == "junction" else Channel(*values)
    corners = {}
    for name, entry in found.items():
        missing = [kind for kind in ("minimum", "segment", "junction") if kind not in entry]
        if missing:
            raise FitError(f"{path}: corner {name} has no {', '.join(missing)}")
        corners[name] = Corner(name, entry["temperature"], entry["minimum"], entry["segment"], entry["junction"])
    return corners


def main(arguments):
    folder = Path(arguments[0]) if arguments else DATA
    corners = []
    print("| Corner | Geometry | Vth (V) | S (mV/dec) | S per Vds (1/V) | S per Vbs (1/V) | lambda | V_lambda (V) "
          "| gamma (V^0.5) | phi (V) | n | lambda per Vbs (1/V) | rms error (%) | worst error (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    junction_rows = []
    for name in CORNERS:
        corner, errors = fit_corner(name, folder / f"{name}.txt")
        corners.append(corner)
        for geometry in ("minimum", "segment"):
            channel = getattr(corner, geometry)
            error = errors[geometry]
            print(f"| {name} | {geometry} | {channel.threshold:.3f} | {1000 * channel.slope:.1f} | "
                  f"{channel.slope_drain:.3f} | {channel.slope_body:.3f} | {channel.dibl:.4f} | {channel.dibl_voltage:.2f} | "
                  f"{channel.body:.4f} | {channel.surface:.3f} | {channel.ideality:.3f} | {channel.dibl_body:.3f} | "
                  f"{percent(np.sqrt(np.mean(error ** 2))):.1f} | {np.max(percent(error)):.1f} |")
        junction = corner.junction
        junction_rows.append(f"| {name} | {junction.area:.3e} | {junction.perimeter:.3e} | {junction.gate_edge:.3f} | "
                             f"{junction.emission:.3f} | {np.max(percent(errors['junction'])):.2f} |")
    print()
    print("| Corner | Js (A/um2) | Jsw (A/um) | gate edge (um) | emission | worst error (%) |")
    print("|---|---|---|---|---|---|")
    print("\n".join(junction_rows))
    write_parameters(corners)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FitError as error:
        sys.exit(f"fit: {error}")
