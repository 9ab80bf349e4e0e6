import math
from pathlib import Path

from rovsar import kit, netlist, sim
from rovsar.checks import bench, stress

BENCHES = Path(__file__).resolve().parents[2] / "benches"
TRACK_BENCH = BENCHES / "bootstrap_track.sp"
STRESS_BENCH = BENCHES / "bootstrap_stress.sp"
TIMING_BENCH = BENCHES / "bootstrap_timing.sp"
LEAKAGE_BENCH = BENCHES / "bootstrap_leakage.sp"
TIMING_FIGURES = ("precharge_ns", "pd_discharge_ns", "settle_up_ns", "settle_down_ns")
PORT_NETS = {"VIN": "v(vin)", "TOP": "v(top)", "SAMPLE": "v(sample)", "PD": "v(pd)", "VSW": "v(vsw)",
             "VDDA": "v(vdda)", "VSSA": "0"}


class CheckError(Exception):
    pass


def _write_bootstrap(record, folder, text=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "bootstrap.spice"
    path.write_text(text if text is not None else netlist.render("bootstrap", bootstrap=record["bootstrap"]))
    return path


def _write_cdac(record, folder):
    """The array netlist in folder, and its bottom-plate ports all on VREF."""
    path = Path(folder) / "cdac.spice"
    path.write_text(netlist.cdac(record["cdac"]))
    return path, " ".join("VREF" for _ in record["cdac"]["bottom_plates"])


def _run(deck, folder, name):
    try:
        return sim.run(deck, folder, name)
    except sim.SimError as error:
        raise CheckError(str(error)) from None


def _finite(figures, names, where):
    return bench.figures(figures, names, where, CheckError)


# TRACK: RON AND BOOSTED GATE
def track_inputs(corner):
    vref = corner.vdda_v
    return (0.0, vref / 2.0, vref)


def run_track(record, corner, folder, bootstrap_text=None):
    """Ron and gate over input of the switch in track, at VIN = 0, VREF/2 and VREF (VREF = VDDA)."""
    path = _write_bootstrap(record, folder, bootstrap_text)
    inputs = track_inputs(corner)
    deck = TRACK_BENCH.read_text().format(header=kit.corner_header(corner), bootstrap=path, vdd_v=corner.vdda_v,
                                          vin0_v=inputs[0], vin1_v=inputs[1], vin2_v=inputs[2])
    figures = _run(deck, folder, "bootstrap_track")
    return parse_track(figures, inputs, f"{folder}/bootstrap_track")


def parse_track(figures, inputs, where="bootstrap_track"):
    rows = []
    for index, vin_v in enumerate(inputs):
        ron, boost = _finite(figures, [f"ron_{index}", f"boost_{index}"], where)
        if not (ron > 0 and boost > 0):
            raise CheckError(f"{where}: ron_{index} = {ron} and boost_{index} = {boost} must be positive")
        rows.append({"vin_v": vin_v, "ron_ohm": ron, "boost_v": boost})
    return rows


def compare(simulated, predicted, tolerance):
    """Relative difference of each simulated value against its prediction, and whether all are within."""
    differences = []
    for value, expected in zip(simulated, predicted, strict=True):
        if not (math.isfinite(expected) and expected > 0):
            raise CheckError(f"prediction {expected} is not a positive number")
        differences.append(value / expected - 1.0)
    worst = max(differences, key=abs)
    return differences, abs(worst) <= tolerance


# STRESS: DEVICE VOLTAGES
def _node(name):
    return PORT_NETS.get(name, f"v(x1.{name.lower()})")


def stress_measures(devices):
    try:
        lines, names = stress.device_measures(devices, _node)
    except stress.StressError as error:
        raise CheckError(str(error)) from None
    lines.append("let vgb_ms = vecmax(abs(v(x1.g)))")
    lines.append("let gate_over_top = vecmax(v(x1.g) - v(top))")
    names += ["vgb_ms", "gate_over_top"]
    for start in range(0, len(names), 6):
        lines.append("print " + " ".join(names[start:start + 6]))
    return "\n".join(lines), names


def run_stress(record, corner, folder, bootstrap_text=None):
    """Largest |Vgs|, |Vgd| and |Vds| of every bootstrap device over wake, three tracks and power-down."""
    folder = Path(folder)
    path = _write_bootstrap(record, folder, bootstrap_text)
    cdac_path, bottom_plates = _write_cdac(record, folder)
    measures, names = stress_measures(record["bootstrap"]["devices"])
    wake = record["bootstrap"]["wake"]
    deck = STRESS_BENCH.read_text().format(
        header=kit.corner_header(corner), bootstrap=path, cdac=cdac_path, vdd_v=corner.vdda_v,
        rail_ns=wake["rail_rise_ns"], t_wake_ns=wake["t_wake_ns"],
        t_track_ns=record["bootstrap"]["timing"]["t_track_ns"], bottom_plates=bottom_plates, measures=measures)
    figures = _run(deck, folder, "bootstrap_stress")
    return parse_stress(figures, record["bootstrap"]["devices"], names, f"{folder}/bootstrap_stress")


def parse_stress(figures, devices, names, where="bootstrap_stress"):
    values = dict(zip(names, _finite(figures, names, where)))
    try:
        rows, worst = stress.device_rows(values, devices)
    except stress.StressError as error:
        raise CheckError(str(error)) from None
    return {"devices": rows, "vmax_v": worst["vmax"], "worst": worst["name"],
            "switch_gate_to_bulk_v": values["vgb_ms"], "gate_over_top_v": values["gate_over_top"]}


# TIMING AT THE SLOW CORNER
def run_timing(record, corner, folder, bootstrap_text=None):
    """Cb precharge from empty, Cb emptied in power-down, and top-plate settling for full steps up and down."""
    folder = Path(folder)
    path = _write_bootstrap(record, folder, bootstrap_text)
    cdac_path, bottom_plates = _write_cdac(record, folder)
    boot = record["bootstrap"]
    deck = TIMING_BENCH.read_text().format(
        header=kit.corner_header(corner), bootstrap=path, cdac=cdac_path, vdd_v=corner.vdda_v,
        error_v=boot["timing"]["error_v"], precharge_error=boot["wake"]["precharge_error"],
        bottom_plates=bottom_plates)
    figures = _run(deck, folder, "bootstrap_timing")
    return parse_timing(figures, f"{folder}/bootstrap_timing")


def parse_timing(figures, where="bootstrap_timing"):
    values = dict(zip(TIMING_FIGURES, _finite(figures, TIMING_FIGURES, where)))
    bad = [name for name, value in values.items() if not value > 0]
    if bad:
        raise CheckError(f"{where}: {bad[0]} = {values[bad[0]]} is not a positive time")
    return values


# POWER-DOWN LEAKAGE
def run_leakage(record, corner, folder, bootstrap_text=None):
    """VDDA current of one switch in power-down, input and top plate at VSSA."""
    path = _write_bootstrap(record, folder, bootstrap_text)
    deck = LEAKAGE_BENCH.read_text().format(header=kit.corner_header(corner), bootstrap=path, vdd_v=corner.vdda_v)
    figures = _run(deck, folder, "bootstrap_leakage")
    (current,) = _finite(figures, ["vdda_current_na"], f"{folder}/bootstrap_leakage")
    if not current > 0:
        raise CheckError(f"{folder}/bootstrap_leakage: vdda_current_na = {current} is not a positive current")
    return current


def without_rise_control(bootstrap_text):
    """The netlist with the rise resistor shorted, so the switch gate follows the loop at once."""
    lines = bootstrap_text.splitlines()
    matches = [index for index, line in enumerate(lines) if line.split()[:1] == ["XRRISE"]]
    if len(matches) != 1:
        raise CheckError(f"expected one XRRISE line, found {len(matches)}")
    lines[matches[0]] = "VRRISE GF G 0"
    return "\n".join(lines) + "\n"
