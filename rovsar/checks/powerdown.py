import math
from pathlib import Path

from rovsar import kit, netlist, sim
from rovsar.checks import bench
from rovsar.sizing import budget
from rovsar.sizing import powerdown as sizing

BENCHES = Path(__file__).resolve().parents[2] / "benches"
RISE_BENCH = BENCHES / "powerdown_rise.sp"
EMPTY_BENCH = BENCHES / "powerdown_empty.sp"
LEAKAGE_BENCH = BENCHES / "powerdown_leakage.sp"
RUN_OVER = 4.0          # transient length over the predicted time, so a slow rail still crosses
STEPS = 200             # largest time step, as a share of the predicted time


class CheckError(Exception):
    pass


def _figures(figures, names, where, positive=True):
    lowered = {key.lower(): value for key, value in figures.items()}
    missing = [name for name in names if name.lower() not in lowered]
    if missing:
        raise CheckError(f"{where}: ngspice printed no {missing[0]}")
    values = [lowered[name.lower()] for name in names]
    for name, value in zip(names, values):
        if not math.isfinite(value):
            raise CheckError(f"{where}: {name} is not a finite number")
        if positive and not value > 0:
            raise CheckError(f"{where}: {name} = {value} is not a positive number")
    return values


def within(measured, predicted, tolerance):
    return bench.within(measured, predicted, tolerance, CheckError)


def _run(deck, folder, name):
    try:
        return sim.run(deck, folder, name)
    except sim.SimError as error:
        raise CheckError(str(error)) from None


def write_cells(record, folder, powerdown_text=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = {"powerdown": powerdown_text if powerdown_text is not None
             else netlist.render("powerdown", powerdown=record["powerdown"]),
             "bootstrap": netlist.render("bootstrap", bootstrap=record["bootstrap"]),
             "comparator": netlist.render("comparator", comparator=record["comparator"])}
    paths = {}
    for cell, text in texts.items():
        paths[cell] = folder / f"{cell}.spice"
        paths[cell].write_text(text)
    return paths


# WAKE AND POWER-DOWN ENTRY AT THE SLOW CORNER
def _edge(record, corner, folder, powerdown_text, bench, figure, predicted_ns, step_ps):
    paths = write_cells(record, folder, powerdown_text)
    deck = bench.read_text().format(
        header=kit.corner_header(corner), vdd_v=corner.vdda_v, stop_ns=round(0.5 + RUN_OVER * predicted_ns, 3),
        step_ps=step_ps, rise_to=sizing.RISE_TO, empty_to=sizing.EMPTY_TO, **paths)
    (value,) = _figures(_run(deck, folder, bench.stem), [figure], f"{folder}/{bench.stem}")
    return value


def predicted_rise_ns(record, corner):
    rise = record["powerdown"]["rise"]
    if corner.name == rise["corner"]:
        return rise["rise_ns"]
    if corner.name == rise["fast_corner"]:
        return rise["rise_fast_ns"]
    raise CheckError(f"the record predicts no rise at {corner.name}")


def run_rise(record, corner, folder, powerdown_text=None):
    """Rail to RISE_TO of VDDA after PD falls, with both bootstraps and the comparator on it."""
    predicted = predicted_rise_ns(record, corner)
    return _edge(record, corner, folder, powerdown_text, RISE_BENCH, "rise_ns", predicted,
                 max(1, round(predicted * 1e3 / STEPS)))


def run_empty(record, corner, folder, powerdown_text=None):
    """Rail to EMPTY_TO of VDDA after PD rises from the awake operating point, boost capacitors charged."""
    predicted = record["powerdown"]["empty"]["empty_ns"]
    return _edge(record, corner, folder, powerdown_text, EMPTY_BENCH, "empty_ns", predicted,
                 max(1, round(predicted * 1e3 / STEPS)))


# POWER-DOWN OPERATING POINT AT THE FAST CORNER
def run_leakage(record, corner, folder, powerdown_text=None):
    """Header current and rail voltage with PD high."""
    paths = write_cells(record, folder, powerdown_text)
    deck = LEAKAGE_BENCH.read_text().format(header=kit.corner_header(corner), vdd_v=corner.vdda_v, **paths)
    return parse_leakage(_run(deck, folder, "powerdown_leakage"), f"{folder}/powerdown_leakage")


def parse_leakage(figures, where="powerdown_leakage"):
    current, rail = _figures(figures, ["header_na", "rail_uv"], where)
    return {"header_na": current, "rail_v": rail * 1e-6}


# RAIL DROP WHILE THE COMPARATOR DECIDES
def drop_supply(record, corner, count=2):
    """The lines that feed VDDS through the power-down switch, with the boost capacitors in hold short of
    their charge by the droop of the last track."""
    boot = record["bootstrap"]
    plate_v = corner.vdda_v * (1.0 - float(boot["boost"][corner.name]["droop"]))
    lines = [f"VDDA VDDA 0 {corner.vdda_v}\n", "VPD PD 0 0\n", f"VIN VIN 0 {corner.vdda_v / 2}\n",
             "VSAMPLE SAMPLE 0 0\n", "XPD PD VDDS VDDA 0 powerdown\n"]
    for index in range(count):
        lines.append(f"CTOP{index} TOP{index} 0 1p\nXB{index} VIN TOP{index} SAMPLE PD VDDS VDDA 0 bootstrap\n")
        lines.append(f".ic v(xb{index}.p)={plate_v:.6g}\n")
    return "".join(lines)


def run_drop(record, spec, corner, folder, powerdown_text=None):
    """Largest drop of the rail inside each decision of one conversion at the logic's timing."""
    folder = Path(folder)
    paths = write_cells(record, folder, powerdown_text)
    comparator = record["comparator"]
    decisions = comparator["decisions"][corner.name]
    edges = [tuple(edge) for edge in record["powerdown"]["drop"][corner.name]["decisions_ns"]]
    quarter = budget.lsb_v(spec, corner, comparator["attenuation"][corner.name]) / 4.0
    cells = "".join(f".include {paths[cell]}\n" for cell in ("powerdown", "bootstrap"))
    deck = sizing.conversion_deck(corner, paths["comparator"].read_text(), [row["common_mode_v"] for row in decisions],
                                  quarter, edges, None, supply=cells + drop_supply(record, corner))
    figures = _run(deck, folder, "powerdown_drop")
    return parse_drop(figures, len(edges), f"{folder}/powerdown_drop")


def parse_drop(figures, count, where="powerdown_drop"):
    if count < 1:
        raise CheckError(f"{where}: no decision to read")
    drops = _figures(figures, [f"drop_{index}" for index in range(count)], where)
    return {"decision_drops_v": drops, "drop_v": max(drops)}
