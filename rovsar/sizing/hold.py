import math
from pathlib import Path

from rovsar import kit, sim

TRACK_NS = 100.0            # track before the sampling edge, long enough for the gate to settle
AFTER_NS = 40.0             # simulated after the sampling edge
EDGE_PS = 100               # SAMPLE fall, as the logic's output bridge gives it
OFF_SHARE = 0.5             # the gate counts as off below this share of the NMOS threshold
HOLD_MARGIN = 1.5           # hold gap over the slowest gate-off time


class HoldError(ValueError):
    pass


def gate_off_deck(corner, bootstrap_text, vin_v, top_ff, off_v):
    """One bootstrapped switch at the highest input, SAMPLE falling: time until its gate is below off_v."""
    fall_s = TRACK_NS * 1e-9
    vdd = corner.vdda_v
    return "".join([
        f"* switch gate off after the sampling edge, {corner.name}\n",
        kit.corner_header(corner), bootstrap_text,
        f"VDDA VDDA 0 {vdd}\n", f"VSW VSW 0 {vdd}\n", f"VIN VIN 0 {vin_v}\n", "VPD PD 0 0\n",
        f"VS SAMPLE 0 PWL(0 0 1n 0 1.1n {vdd} {fall_s:.6e} {vdd} {fall_s + EDGE_PS * 1e-12:.6e} 0)\n",
        f"CTOP TOP 0 {top_ff:.3f}f\n",
        "X1 VIN TOP SAMPLE PD VSW VDDA 0 bootstrap\n",
        ".control\n",
        f"tran 5p {(TRACK_NS + AFTER_NS) * 1e-9:.6e}\n",
        f"meas tran sample_fall when v(SAMPLE)={vdd / 2} fall=1\n",
        f"meas tran gate_high find v(x1.g) at={fall_s - 1e-9:.6e}\n",
        f"meas tran gate_off when v(x1.g)={off_v:.4f} fall=1 from={fall_s:.6e}\n",
        "let gate_off_ns = (gate_off - sample_fall) * 1e9\n",
        "print gate_off_ns gate_high\n",
        ".endc\n.end\n"])


def read_gate_off(figures, vin_v, off_v, where):
    gate_off_ns, gate_high_v = sim.require(figures, ["gate_off_ns", "gate_high"], where)
    if not (math.isfinite(gate_high_v) and gate_high_v > vin_v + off_v):
        raise HoldError(f"{where}: the switch gate sits at {gate_high_v:.3f} V in track, not above VIN")
    if not (math.isfinite(gate_off_ns) and gate_off_ns > 0):
        raise HoldError(f"{where}: gate-off time {gate_off_ns} ns is not positive")
    return gate_off_ns


def hold_gap_ns(gate_off_ns):
    """HOLD_MARGIN times the slowest gate-off time, up to whole 0.1 ns."""
    if not gate_off_ns:
        raise HoldError("no gate-off time to size the hold gap from")
    worst = max(gate_off_ns.values())
    return math.ceil(round(HOLD_MARGIN * worst * 10.0, 6)) / 10.0


def size_hold(spec, bootstrap, comparator, bootstrap_text, folder):
    """Hold gap from SAMPLE falling to the first CKC: the switch gate off at the highest input, every corner."""
    gate_off = {}
    for corner in spec.corners:
        try:
            off_v = OFF_SHARE * float(comparator["pair"]["vth_v"][corner.name]["nmos"])
            top_ff = float(bootstrap["top_plate_ff"][corner.name])
        except (KeyError, TypeError, ValueError) as error:
            raise HoldError(f"the sizing record lacks the NMOS threshold or the top plate at {corner.name}: "
                            f"{error!r}") from None
        where = Path(folder) / "hold" / corner.name
        figures = sim.run(gate_off_deck(corner, bootstrap_text, corner.vdda_v, top_ff, off_v), where, "gate_off")
        gate_off[corner.name] = read_gate_off(figures, corner.vdda_v, off_v, where)
    slowest = max(gate_off, key=gate_off.get)
    return {"gate_off_ns": gate_off, "off_share_of_vth": OFF_SHARE, "vin": "VDDA of each corner",
            "hold_gap_ns": hold_gap_ns(gate_off),
            "set_by": f"{HOLD_MARGIN:g} x the switch gate's fall below {OFF_SHARE:g} Vth at {slowest}"}
