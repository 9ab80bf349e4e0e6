import dataclasses

from rovsar import kit
from rovsar.checks import bench, convert

PAIRS = (("gs", "gate", "source"), ("gd", "gate", "drain"), ("ds", "drain", "source"))
TERMINALS = ("drain", "gate", "source", "bulk")
MACRO = "sar10"
HELD_CELLS = ("bootstrap", "powerdown")     # every MOS of their instances in the macro is held
PASSIVES = ("rhigh", "cap_cmim")            # other devices those cells may hold
SWITCH = "MS"                               # sampling switch of the bootstrap cell
BOOST_CAPACITOR = "XCB"
RAIL = "VSW"                                # switched rail, a port of the power-down cell
EDGE_NS = 0.1                               # EN and CLK edges
CLK_HIGH_NS = 20.0
SLEW_NS = 5.0                               # input steps between 0 and VREF
GAP_NS = 5.0                                # end of an input step to the next CLK
PAD_NS = 10.0                               # predicted DONE to the next edge
SLEEP_FACTOR = 3                            # power-down over the slower emptying to a tenth at ss_cold
MAX_STEP_NS = 0.1                           # largest time step, the d_cosim output delay
GATE_BULK_REASON = ("switch_gate_bulk_v is held apart from the row: the switch's bulk is the substrate, and with "
                    "VIN near VREF its channel is inverted at VIN, so the oxide sees only the gate-to-source voltage")


class StressError(RuntimeError):
    pass


def _number(value, name):
    return bench.number(value, name, StressError)


def _positive(value, name):
    return bench.positive(value, name, StressError)


def _record_value(record, path):
    return bench.record_value(record, path, StressError)


# FIGURES
def device_measures(devices, node):
    """One `let` per device and pair of terminals, the largest absolute difference over the run."""
    lines = []
    names = []
    for device in devices:
        for label, first, second in PAIRS:
            figure = f"v{label}_{device['name'].lower()}"
            if node(device[first]) == node(device[second]):
                raise StressError(f"{device['name']}: {first} and {second} are the same net")
            lines.append(f"let {figure} = vecmax(abs({node(device[first])} - {node(device[second])}))")
            names.append(figure)
    return lines, names


def device_rows(values, devices):
    """Each device's largest pair, and the worst device (the later name of two equal ones)."""
    if not devices:
        raise StressError("no device to hold")
    rows = []
    for device in devices:
        row = {"name": device["name"]}
        for label, *_ in PAIRS:
            row[f"v{label}"] = values[f"v{label}_{device['name'].lower()}"]
        row["vmax"] = max(row[f"v{label}"] for label, *_ in PAIRS)
        row["pair"] = max(PAIRS, key=lambda pair: row[f"v{pair[0]}"])[0]
        rows.append(row)
    return rows, max(rows, key=lambda row: (row["vmax"], row["name"]))


# NETLIST
def _statements(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    statements = []
    for raw in text.splitlines():
        line = raw.split(" $")[0].split("\t$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise StressError(f"netlist: continuation {raw.strip()!r} follows nothing")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def subcircuits(text):
    """Every subcircuit of a netlist: its ports and its elements (name, nodes, model), names in lower case."""
    cells = {}
    current = None
    for line in _statements(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise StressError(f"netlist: unparsed {line!r}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError(f"netlist: {line!r} closes no subcircuit")
            cells[current[0]] = {"ports": current[1], "elements": current[2]}
            current = None
        elif current is not None and not words[0].startswith("."):
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise StressError(f"netlist: unparsed {line!r}")
            current[2].append((words[0], positional[:-1], positional[-1]))
    if current is not None:
        raise StressError(f"netlist: subcircuit {current[0]} has no .ends")
    return cells


def _instance(line):
    words = [word for word in line.lower().split() if "=" not in word]
    if len(words) < 3 or not words[0].startswith("x"):
        raise StressError(f"unparsed instance line {line.strip()!r}")
    return words[0], words[1:-1], words[-1]


def _cell(cells, name):
    if name not in cells:
        raise StressError(f"the netlist has no subcircuit {name}")
    return cells[name]


def _connect(ports, nodes, where):
    if len(ports) != len(nodes):
        raise StressError(f"{where}: {len(nodes)} nodes for the {len(ports)} ports of its cell")
    return dict(zip(ports, nodes))


def vector(net):
    return "0" if net in ("0", "gnd") else f"v({net})"


def held_devices(text, top_line, macro=MACRO, cells=HELD_CELLS, mos_models=tuple(kit.LV_MOS.values())):
    """Every MOS of the instances of cells in the macro, each terminal as an ngspice vector.

    top_line is the bench's instance of the macro. A device whose model is neither an lv MOS nor a known
    passive fails, so that no device of those cells goes unheld.
    """
    netlist = subcircuits(text)
    top, top_nodes, top_model = _instance(top_line)
    if top_model != macro:
        raise StressError(f"{top} instantiates {top_model}, not {macro}")
    outer = _connect(_cell(netlist, macro)["ports"], top_nodes, top)

    def macro_net(net):
        return outer.get(net, f"{top}.{net}")

    devices = []
    capacitors = []
    rail = None
    instances = [element for element in _cell(netlist, macro)["elements"] if element[2] in cells]
    if sorted({element[2] for element in instances}) != sorted(cells):
        raise StressError(f"{macro} holds no instance of {', '.join(sorted(set(cells) - {e[2] for e in instances}))}")
    for instance, nodes, cell in instances:
        inner = _connect(_cell(netlist, cell)["ports"], nodes, f"{macro}.{instance}")

        def net_vector(net, instance=instance, inner=inner):
            return vector(macro_net(inner[net]) if net in inner else f"{top}.{instance}.{net}")

        for element, element_nodes, model in _cell(netlist, cell)["elements"]:
            where = f"{cell} {element}"
            if model in mos_models:
                terminals = _connect(TERMINALS, element_nodes, where)
                name = element[1:] if element.startswith("x") else element
                devices.append({"name": f"{instance}_{name}", "instance": instance, "device": name.upper(),
                                "cell": cell, **{key: net_vector(net) for key, net in terminals.items()}})
            elif model in PASSIVES:
                if element == BOOST_CAPACITOR.lower():
                    capacitors.append({"instance": instance, "plus": net_vector(element_nodes[0]),
                                       "minus": net_vector(element_nodes[1])})
            else:
                raise StressError(f"{where}: model {model} is neither an lv MOS nor a known passive")
        if cell == "powerdown":
            rail = net_vector(RAIL.lower())
    switches = [device for device in devices if device["device"] == SWITCH]
    if not switches:
        raise StressError(f"no sampling switch {SWITCH} among the held devices")
    unboosted = [switch["instance"] for switch in switches
                 if switch["instance"] not in {capacitor["instance"] for capacitor in capacitors}]
    if unboosted:
        raise StressError(f"{unboosted[0]} has no boost capacitor {BOOST_CAPACITOR}")
    return {"devices": devices, "switches": switches, "capacitors": capacitors, "rail": rail}


# SCHEDULE
@dataclasses.dataclass(frozen=True)
class Schedule:
    """Edges in ns. EN and CLK rise at start; CLK rises again at second; EN falls at sleep and rises with CLK
    at wake; each conversion ends (its DONE plus a pad) at first_end, sleep and stop."""
    start: float
    first_end: float
    second: float
    sleep: float
    wake: float
    stop: float

    def inputs(self):
        """Times at which VINP and VINN swap: after the first conversion and in the middle of power-down."""
        return (self.first_end, (self.sleep + self.wake) / 2)

    def tracks_at_vref(self):
        """Conversions whose track sees VREF, for each input: VINP from the second, VINN from both wakes."""
        return {"vinp": [(self.second, self.sleep)], "vinn": [(self.start, self.first_end), (self.wake, self.stop)]}


def conversion_ns(record, spec, corner_name, settle_ns, wake):
    """Accepted CLK to the predicted DONE plus a pad, decisions at twice the record's delay."""
    t_wake = _record_value(record, ("bootstrap", "wake", "t_wake_ns")) if wake else 0.0
    t_track = _record_value(record, ("bootstrap", "timing", "t_track_ns"))
    hold = _record_value(record, ("logic", "hold_gap_ns"))
    decision = _record_value(record, ("comparator", "delay_worst_ns", corner_name))
    bits = spec.resolution_bits
    try:
        settle = [settle_ns[bit] for bit in range(bits - 2, -1, -1)]
    except (KeyError, TypeError):
        raise StressError(f"settling waits for bits {bits - 2} to 0 are missing") from None
    # convert's pad covers a run that ends at DONE; here the next edge follows
    total = convert.stop_ns(t_wake, t_track, settle, spec.logic.t_setup_ns, decision, bits)
    return total - convert.SETTLE_PAD_NS + hold + PAD_NS


def sleep_ns(record, factor=SLEEP_FACTOR):
    """Power-down long enough for the clamps to empty the switched rail and both Cb (to a tenth at ss_cold)."""
    rail = _record_value(record, ("powerdown", "empty", "empty_ns"))
    boost = _record_value(record, ("bootstrap", "wake", "pd_discharge_to_tenth_ns"))
    return factor * max(rail, boost)


def schedule(from_wake_ns, conversion, sleep):
    """The run starts in power-down: ngspice's operating point finds the rail up and Cb charged, because the
    logic's outputs are all low there, so the first wake waits as long as the later one for the clamps."""
    from_wake_ns, conversion, sleep = (_positive(value, name) for value, name in (
        (from_wake_ns, "conversion from wake"), (conversion, "conversion"), (sleep, "power-down")))
    first_end = sleep + from_wake_ns
    second = first_end + SLEW_NS + GAP_NS
    end = second + conversion
    wake = end + sleep
    return Schedule(sleep, first_end, second, end, wake, wake + from_wake_ns)


# DECK
def _pwl(points):
    return "PWL(" + " ".join(f"{time:.3f}n {level:.6g}" for time, level in points) + ")"


def _edges(times_ns, vdd_v, width_ns):
    """Low at 0, and the given levels at the given times with edges of width_ns."""
    points = [(0.0, 0.0)]
    level = 0.0
    for at_ns, high in times_ns:
        points += [(at_ns, level), (at_ns + width_ns, vdd_v if high else 0.0)]
        level = vdd_v if high else 0.0
    return _pwl(points)


def source_lines(plan, vdd_v):
    """VINP starts at 0 and VINN at VREF, and the two swap at each of the plan's input times."""
    lines = []
    for pin, level in (("VINP", 0.0), ("VINN", vdd_v)):
        points = [(0.0, level)]
        for at_ns in plan.inputs():
            points += [(at_ns, level), (at_ns + SLEW_NS, vdd_v - level)]
            level = vdd_v - level
        lines.append(f"{pin} {pin} 0 {_pwl(points)}\n")
    en = _edges([(plan.start, 1), (plan.sleep, 0), (plan.wake, 1)], vdd_v, EDGE_NS)
    clk = _edges([(plan.start, 1), (plan.start + CLK_HIGH_NS, 0), (plan.second, 1), (plan.second + CLK_HIGH_NS, 0),
                  (plan.wake, 1), (plan.wake + CLK_HIGH_NS, 0)], vdd_v, EDGE_NS)
    return lines + [f"VEN EN 0 {en}\n", f"VCLK CLK 0 {clk}\n"]


def _saved(held):
    vectors = {"v(done)", "v(sample)", held["rail"]}
    for device in held["devices"]:
        vectors |= {device[terminal] for terminal in TERMINALS}
    for capacitor in held["capacitors"]:
        vectors |= {capacitor["plus"], capacitor["minus"]}
    vectors.discard("0")
    return sorted(vectors)


def measures(held, plan, vdd_v):
    """The control lines after the run: every device pair, the switches' gate to bulk and peak gate, the edges."""
    half = vdd_v / 2
    lines, names = device_measures(held["devices"], lambda vector: vector)
    windows = plan.tracks_at_vref()
    for switch in held["switches"]:
        name = switch["name"]
        lines.append(f"let vgb_{name} = vecmax(abs({switch['gate']} - {switch['bulk']}))")
        names.append(f"vgb_{name}")
        source = switch["source"][2:-1]
        if source not in windows:
            raise StressError(f"{name}: its source {switch['source']} is neither VINP nor VINN")
        for index, (begin, end) in enumerate(windows[source]):
            lines.append(f"meas tran gate_{name}_{index} max {switch['gate']} from={begin:.3f}n to={end:.3f}n")
            names.append(f"gate_{name}_{index}")
        lines.append(f"meas tran top_{name} find {switch['drain']} when v(sample)={half} rise=1")
        names.append(f"top_{name}")
    for index, at_ns in enumerate((plan.start, plan.wake)):
        for capacitor in held["capacitors"]:
            name = f"cb_{capacitor['instance']}"
            if index == 0:
                lines.append(f"let {name}_v = {capacitor['plus']} - {capacitor['minus']}")
            lines.append(f"meas tran {name}_{index} find {name}_v at={at_ns:.3f}n")
            names.append(f"{name}_{index}")
        lines.append(f"meas tran rail_{index} find {held['rail']} at={at_ns:.3f}n")
        names.append(f"rail_{index}")
    for index in (1, 2, 3):
        lines.append(f"meas tran done_{index} when v(done)={half} rise={index}")
        names.append(f"done_{index}")
    for begin in range(0, len(names), 6):
        lines.append("print " + " ".join(names[begin:begin + 6]))
    return lines, names


def deck(header, netlist, bridge, macro_lines, held, plan, vdd_v):
    """Wake from discharged top plates, two conversions with the inputs swapped, power-down, wake, a third."""
    controls, names = measures(held, plan, vdd_v)
    lines = [
        "* stress: sar10 schematic and the d_cosim logic, device voltages over wake, conversions and power-down\n",
        f".include {header}\n", f".include {netlist}\n", f".include {bridge}\n",
        "\n* SOURCES\n", f"VDDA VDDA 0 {vdd_v}\n", f"VREF VREF 0 {vdd_v}\n", *source_lines(plan, vdd_v),
        "\n* DUT\n", *macro_lines,
        ".ic " + " ".join(f"{switch['drain']}=0" for switch in held["switches"]) + "\n",
        "\n* CONTROL\n", ".control\n",
        "save " + " ".join(_saved(held)) + "\n",
        f"tran {MAX_STEP_NS}n {plan.stop:.3f}n 0 {MAX_STEP_NS}n\n",
        *[line + "\n" for line in controls],
        ".endc\n", ".end\n",
    ]
    return "".join(lines), names


# RESULT
def result(figures, held, plan, vdd_v, where="stress"):
    """Device rows and the worst, the switches' gate to bulk and peak gate, and the power-down state at wake.

    A DONE missing or later than its conversion's end voids the run: the sequence was not the one planned.
    """
    _, names = measures(held, plan, vdd_v)
    values = dict(zip(names, bench.figures(figures, names, where, StressError)))
    ends = (plan.first_end, plan.sleep, plan.stop)
    for index, end in enumerate(ends, 1):
        done_ns = values[f"done_{index}"] * 1e9
        if not (done_ns < end and (index == 1 or done_ns > ends[index - 2])):
            raise StressError(f"{where}: DONE {index} at {done_ns:.3f} ns lies outside its conversion, which ends "
                              f"at {end:.3f} ns")
    rows, worst = device_rows(values, held["devices"])
    switches = {}
    for switch in held["switches"]:
        name = switch["name"]
        peaks = [value for key, value in values.items() if key.startswith(f"gate_{name}_")]
        switches[name] = {"gate_bulk_v": values[f"vgb_{name}"], "gate_peak_v": max(peaks),
                          "top_at_track_v": values[f"top_{name}"]}
    return {"devices": rows, "worst": worst, "vmax_v": worst["vmax"], "switches": switches,
            "gate_bulk_v": max(row["gate_bulk_v"] for row in switches.values()),
            "cb_at_wake_v": max(abs(value) for key, value in values.items() if key.startswith("cb_")),
            "rail_at_wake_v": max(abs(values["rail_0"]), abs(values["rail_1"]))}


# HAND FIGURES
def gate_hand_v(record, corner_name, vin_v, vdd_v):
    """VIN + VDDA Cb/(Cb + Cg), and the record's line constant + per_vin VIN, at vin_v."""
    cb = _record_value(record, ("bootstrap", "cb", "c_ff", corner_name))
    cg = _record_value(record, ("bootstrap", "boost", corner_name, "cg_ff"))
    constant = _record_value(record, ("bootstrap", "boost", corner_name, "gate_v", "constant"))
    per_vin = _record_value(record, ("bootstrap", "boost", corner_name, "gate_v", "per_vin"))
    vin_v, vdd_v = _number(vin_v, "VIN"), _positive(vdd_v, "VDDA")
    return vin_v + vdd_v * cb / (cb + cg), constant + per_vin * vin_v


def error_pct(measured, predicted, name):
    measured, predicted = _number(measured, name), _positive(predicted, f"predicted {name}")
    return 100 * abs(measured - predicted) / predicted


def worst_error_pct(peaks_v, predicted_v):
    """The error of the peak gate furthest from the prediction."""
    if not peaks_v:
        raise StressError("no peak gate to compare")
    return max(error_pct(value, predicted_v, f"peak gate of {name}") for name, value in peaks_v.items())
