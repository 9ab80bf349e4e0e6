import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Supply:
    vdda_v: float
    vdda_min_v: float
    vdda_max_v: float
    vref_v: float
    vref_min_v: float
    vref_max_v: float


@dataclass(frozen=True)
class Temperature:
    min_c: float
    max_c: float


@dataclass(frozen=True)
class Limits:
    sndr_min_db: float
    sndr_stretch_min_db: float
    linearity_yield_min: float
    linearity_samples: int
    dnl_max_lsb: float
    inl_max_lsb: float
    sfdr_sampling_min_db: float
    analog_current_max_ua: float
    powerdown_current_max_na: float
    startup_max_us: float
    area_stretch_max_um2: float


@dataclass(frozen=True)
class CdacDesign:
    ktc_noise_fraction: float
    msb_group_units: int
    split_bits: tuple[int, ...]
    mismatch_yield_target: float
    mismatch_samples: int
    mismatch_seed: int
    systematic_dnl_budget_lsb: float
    systematic_inl_budget_lsb: float


@dataclass(frozen=True)
class Corner:
    name: str
    role: str           # typical, slow or fast
    process: str
    vdda_v: float
    temp_c: float
    passives: str       # MIM and resistor corner: typ, bcs or wcs


@dataclass(frozen=True)
class ExtractedLoad:
    top_ground_ff: float
    top_wiring_ff: float
    net_ground_ff: dict
    net_coupling_ff: dict


@dataclass(frozen=True)
class BootstrapDesign:
    droop_max: float
    stress_margin_v: float
    sfdr_margin_db: float
    t_track_ns: float
    track_margin: float
    fall_max_ns: float
    loop_drop_v: float
    search_trials: int
    search_seed: int


@dataclass(frozen=True)
class DriverDesign:
    settle_max_ns: float
    settle_margin: float


@dataclass(frozen=True)
class WakeDesign:
    rail_rise_ns: float
    precharge_error: float
    precharge_margin: float


@dataclass(frozen=True)
class PowerdownDesign:
    rail_drop_max_v: float
    header_leakage_max_na: float
    empty_max_ns: float
    rise_min_ns: float


@dataclass(frozen=True)
class ComparatorDesign:
    noise_share: float
    pair_aspect: float
    decision_max_ns: float
    room_min_v: float
    gds_over_gm_max: float
    gm_over_id_spread_max: float
    hd3_max_dbc: float
    reset_latch_min: float
    reset_residue_max_mv: float
    yield_samples: int
    yield_seed: int
    mismatch_samples: int
    mismatch_seed: int
    coefficient_samples: int
    noise_check_decisions: int
    charge_margin_pct: float


@dataclass(frozen=True)
class LogicDesign:
    t_setup_ns: float
    t_reset_min_ns: float


@dataclass(frozen=True)
class Spec:
    name: str
    resolution_bits: int
    sample_rate_hz: float
    supply: Supply
    temperature: Temperature
    limits: Limits
    cdac: CdacDesign
    corners: tuple
    cdac_extracted: ExtractedLoad
    bootstrap: BootstrapDesign
    drivers: DriverDesign
    wake: WakeDesign
    comparator: ComparatorDesign
    logic: LogicDesign
    powerdown: PowerdownDesign

    def corner(self, role):
        return next(corner for corner in self.corners if corner.role == role)


class _Table:
    def __init__(self, data, prefix=""):
        self.data = data
        self.prefix = prefix
        self.used = set()

    def field(self, key):
        return self.prefix + key

    def get(self, key):
        self.used.add(key)
        if key not in self.data:
            raise SpecError(f"{self.field(key)}: missing")
        return self.data[key]

    def table(self, key):
        value = self.get(key)
        if not isinstance(value, dict):
            raise SpecError(f"{self.field(key)}: expected a table, got {value!r}")
        return _Table(value, self.field(key) + ".")

    def text(self, key):
        value = self.get(key)
        if not isinstance(value, str) or not value.strip():
            raise SpecError(f"{self.field(key)}: expected a non-empty string, got {value!r}")
        return value

    def number(self, key, low=None, high=None, above=None):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{self.field(key)}: expected a number, got {value!r}")
        if not math.isfinite(value):
            raise SpecError(f"{self.field(key)}: expected a finite number, got {value!r}")
        self._bounds(key, value, low, high, above)
        return float(value)

    def integer(self, key, low=None, high=None):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(f"{self.field(key)}: expected an integer, got {value!r}")
        self._bounds(key, value, low, high, None)
        return value

    def integers(self, key, low, high):
        value = self.get(key)
        if not isinstance(value, list) or any(isinstance(item, bool) or not isinstance(item, int) for item in value):
            raise SpecError(f"{self.field(key)}: expected a list of integers, got {value!r}")
        for item in value:
            if not low <= item <= high:
                raise SpecError(f"{self.field(key)}: {item} is outside {low}..{high}")
        if len(set(value)) != len(value):
            raise SpecError(f"{self.field(key)}: repeated entry in {value!r}")
        return tuple(value)

    def choice(self, key, options):
        value = self.text(key)
        if value not in options:
            raise SpecError(f"{self.field(key)}: {value!r} is not one of {', '.join(options)}")
        return value

    def numbers(self, key, low=None):
        value = self.get(key)
        if not isinstance(value, dict) or not value:
            raise SpecError(f"{self.field(key)}: expected a table of numbers, got {value!r}")
        table = _Table(value, self.field(key) + ".")
        numbers = {name: table.number(name, low=low) for name in value}
        return numbers

    def _bounds(self, key, value, low, high, above):
        if low is not None and value < low:
            raise SpecError(f"{self.field(key)}: {value} is below {low}")
        if above is not None and value <= above:
            raise SpecError(f"{self.field(key)}: {value} must be above {above}")
        if high is not None and value > high:
            raise SpecError(f"{self.field(key)}: {value} is above {high}")

    def close(self):
        unknown = sorted(set(self.data) - self.used)
        if unknown:
            raise SpecError(f"{self.field(unknown[0])}: unknown key")


def _ordered(table, nominal, low, high):
    if low[1] > high[1]:
        raise SpecError(f"{table.field(low[0])}: {low[1]} is above {table.field(high[0])} {high[1]}")
    if not low[1] <= nominal[1] <= high[1]:
        raise SpecError(f"{table.field(nominal[0])}: {nominal[1]} is outside {low[1]}..{high[1]}")


def _supply(table):
    values = {}
    for rail in ("vdda", "vref"):
        keys = (f"{rail}_v", f"{rail}_min_v", f"{rail}_max_v")
        for key in keys:
            values[key] = table.number(key, above=0.0)
        _ordered(table, *((key, values[key]) for key in keys))
    table.close()
    return Supply(**values)


def _temperature(table):
    min_c = table.number("min_c", above=-273.15)
    max_c = table.number("max_c", above=-273.15)
    if min_c >= max_c:
        raise SpecError(f"{table.field('min_c')}: {min_c} is not below {table.field('max_c')} {max_c}")
    table.close()
    return Temperature(min_c, max_c)


def _limits(table):
    limits = Limits(
        sndr_min_db=table.number("sndr_min_db", above=0.0),
        sndr_stretch_min_db=table.number("sndr_stretch_min_db", above=0.0),
        linearity_yield_min=table.number("linearity_yield_min", high=1.0, above=0.0),
        linearity_samples=table.integer("linearity_samples", low=1),
        dnl_max_lsb=table.number("dnl_max_lsb", above=0.0),
        inl_max_lsb=table.number("inl_max_lsb", above=0.0),
        sfdr_sampling_min_db=table.number("sfdr_sampling_min_db", above=0.0),
        analog_current_max_ua=table.number("analog_current_max_ua", above=0.0),
        powerdown_current_max_na=table.number("powerdown_current_max_na", above=0.0),
        startup_max_us=table.number("startup_max_us", above=0.0),
        area_stretch_max_um2=table.number("area_stretch_max_um2", above=0.0),
    )
    if limits.sndr_stretch_min_db < limits.sndr_min_db:
        raise SpecError(
            f"{table.field('sndr_stretch_min_db')}: {limits.sndr_stretch_min_db} is below "
            f"{table.field('sndr_min_db')} {limits.sndr_min_db}"
        )
    table.close()
    return limits


def _cdac(table, resolution_bits, limits):
    group_units = table.integer("msb_group_units", low=1, high=2 ** (resolution_bits - 2))
    split_bits = table.integers("split_bits", 0, resolution_bits - 2)
    for bit in split_bits:
        units = 2**bit
        if units <= group_units or units % group_units:
            raise SpecError(
                f"{table.field('split_bits')}: bit {bit} ({units} units) does not split into "
                f"groups of {group_units}"
            )
    design = CdacDesign(
        ktc_noise_fraction=table.number("ktc_noise_fraction", high=1.0, above=0.0),
        msb_group_units=group_units,
        split_bits=tuple(sorted(split_bits, reverse=True)),
        mismatch_yield_target=table.number("mismatch_yield_target", high=1.0, above=0.0),
        mismatch_samples=table.integer("mismatch_samples", low=1, high=100000),
        mismatch_seed=table.integer("mismatch_seed", low=0),
        systematic_dnl_budget_lsb=table.number("systematic_dnl_budget_lsb", high=limits.dnl_max_lsb, above=0.0),
        systematic_inl_budget_lsb=table.number("systematic_inl_budget_lsb", high=limits.inl_max_lsb, above=0.0),
    )
    if design.mismatch_yield_target < limits.linearity_yield_min:
        raise SpecError(
            f"{table.field('mismatch_yield_target')}: {design.mismatch_yield_target} is below "
            f"limits.linearity_yield_min {limits.linearity_yield_min}"
        )
    table.close()
    return design


ROLES = ("typical", "slow", "fast")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


def _corners(top, supply, temperature):
    rows = top.get("corner")
    if not isinstance(rows, list) or not rows or not all(isinstance(row, dict) for row in rows):
        raise SpecError(f"corner: expected an array of tables, got {rows!r}")
    corners = []
    for index, row in enumerate(rows):
        table = _Table(row, f"corner[{index}].")
        corner = Corner(
            name=table.text("name"),
            role=table.choice("role", ROLES),
            process=table.choice("process", PROCESSES),
            vdda_v=table.number("vdda_v", low=supply.vdda_min_v, high=supply.vdda_max_v),
            temp_c=table.number("temp_c", low=temperature.min_c, high=temperature.max_c),
            passives=table.choice("passives", PASSIVES),
        )
        table.close()
        corners.append(corner)
    for key in ("name", "role"):
        values = [getattr(corner, key) for corner in corners]
        repeated = sorted({value for value in values if values.count(value) > 1})
        if repeated:
            raise SpecError(f"corner: {key} {repeated[0]!r} is given twice")
    missing = [role for role in ROLES if role not in {corner.role for corner in corners}]
    if missing:
        raise SpecError(f"corner: no corner has role {missing[0]!r}")
    return tuple(corners)


def _extracted(table, cdac, resolution_bits):
    nets = [f"B{bit}_{group}" if bit in cdac.split_bits else f"B{bit}"
            for bit in range(resolution_bits - 2, -1, -1)
            for group in range(2**bit // cdac.msb_group_units if bit in cdac.split_bits else 1)]
    load = ExtractedLoad(
        top_ground_ff=table.number("top_ground_ff", low=0.0),
        top_wiring_ff=table.number("top_wiring_ff", low=0.0),
        net_ground_ff=table.numbers("net_ground_ff", low=0.0),
        net_coupling_ff=table.numbers("net_coupling_ff", low=0.0),
    )
    for key in ("net_ground_ff", "net_coupling_ff"):
        given = getattr(load, key)
        missing = [net for net in nets + ["VREF"] if net not in given]
        if missing:
            raise SpecError(f"{table.field(key)}.{missing[0]}: missing")
        unknown = sorted(set(given) - set(nets) - {"VREF"})
        if unknown:
            raise SpecError(f"{table.field(key)}.{unknown[0]}: no such bottom-plate net")
    table.close()
    return load


def _bootstrap(table):
    design = BootstrapDesign(
        droop_max=table.number("droop_max", above=0.0, high=0.5),
        stress_margin_v=table.number("stress_margin_v", low=0.0, high=0.5),
        sfdr_margin_db=table.number("sfdr_margin_db", low=0.0),
        t_track_ns=table.number("t_track_ns", above=0.0),
        track_margin=table.number("track_margin", low=1.0),
        fall_max_ns=table.number("fall_max_ns", above=0.0),
        loop_drop_v=table.number("loop_drop_v", above=0.0, high=0.5),
        search_trials=table.integer("search_trials", low=1, high=10000),
        search_seed=table.integer("search_seed", low=0),
    )
    table.close()
    return design


def _drivers(table):
    design = DriverDesign(
        settle_max_ns=table.number("settle_max_ns", above=0.0),
        settle_margin=table.number("settle_margin", low=1.0),
    )
    table.close()
    return design


def _wake(table):
    design = WakeDesign(
        rail_rise_ns=table.number("rail_rise_ns", above=0.0),
        precharge_error=table.number("precharge_error", above=0.0, high=0.5),
        precharge_margin=table.number("precharge_margin", low=1.0),
    )
    table.close()
    return design


def _powerdown(table, limits, wake):
    design = PowerdownDesign(
        rail_drop_max_v=table.number("rail_drop_max_v", above=0.0, high=0.5),
        header_leakage_max_na=table.number("header_leakage_max_na", above=0.0,
                                           high=limits.powerdown_current_max_na),
        empty_max_ns=table.number("empty_max_ns", above=0.0),
        rise_min_ns=table.number("rise_min_ns", above=0.0),
    )
    if design.rise_min_ns >= wake.rail_rise_ns:
        raise SpecError(f"{table.field('rise_min_ns')}: {design.rise_min_ns} is not below wake.rail_rise_ns "
                        f"{wake.rail_rise_ns}")
    table.close()
    return design


def _comparator(table):
    design = ComparatorDesign(
        noise_share=table.number("noise_share", above=0.0, high=1.0),
        pair_aspect=table.number("pair_aspect", above=0.0),
        decision_max_ns=table.number("decision_max_ns", above=0.0),
        room_min_v=table.number("room_min_v", above=0.0),
        gds_over_gm_max=table.number("gds_over_gm_max", above=0.0, high=1.0),
        gm_over_id_spread_max=table.number("gm_over_id_spread_max", low=1.0),
        hd3_max_dbc=table.number("hd3_max_dbc", high=0.0),
        reset_latch_min=table.number("reset_latch_min", above=0.0, high=1.0),
        reset_residue_max_mv=table.number("reset_residue_max_mv", above=0.0),
        yield_samples=table.integer("yield_samples", low=10000, high=1000000),
        yield_seed=table.integer("yield_seed", low=1),
        mismatch_samples=table.integer("mismatch_samples", low=40, high=10000),
        mismatch_seed=table.integer("mismatch_seed", low=1),
        coefficient_samples=table.integer("coefficient_samples", low=100, high=10000),
        noise_check_decisions=table.integer("noise_check_decisions", low=1000, high=100000),
        charge_margin_pct=table.number("charge_margin_pct", above=0.0, high=100.0),
    )
    if design.yield_seed in (design.mismatch_seed, design.mismatch_seed + 1):
        raise SpecError("comparator.yield_seed: the sizing's draws must not reuse the seed of the kit's samples")
    table.close()
    return design


def _logic(table):
    design = LogicDesign(t_setup_ns=table.number("t_setup_ns", above=0.0),
                         t_reset_min_ns=table.number("t_reset_min_ns", above=0.0))
    table.close()
    return design


def load_spec(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None

    top = _Table(data)
    name = top.text("name")
    resolution_bits = top.integer("resolution_bits", low=4, high=16)
    sample_rate_hz = top.number("sample_rate_hz", above=0.0)
    supply = _supply(top.table("supply"))
    temperature = _temperature(top.table("temperature"))
    limits = _limits(top.table("limits"))
    cdac = _cdac(top.table("cdac"), resolution_bits, limits)
    corners = _corners(top, supply, temperature)
    extracted = _extracted(top.table("cdac_extracted"), cdac, resolution_bits)
    bootstrap = _bootstrap(top.table("bootstrap"))
    drivers = _drivers(top.table("drivers"))
    wake = _wake(top.table("wake"))
    powerdown = _powerdown(top.table("powerdown"), limits, wake)
    comparator = _comparator(top.table("comparator"))
    logic = _logic(top.table("logic"))
    top.close()
    return Spec(name, resolution_bits, sample_rate_hz, supply, temperature, limits, cdac, corners, extracted,
                bootstrap, drivers, wake, comparator, logic, powerdown)
