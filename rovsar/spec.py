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
class Spec:
    name: str
    resolution_bits: int
    sample_rate_hz: float
    supply: Supply
    temperature: Temperature
    limits: Limits
    cdac: CdacDesign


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
    top.close()
    return Spec(name, resolution_bits, sample_rate_hz, supply, temperature, limits, cdac)
