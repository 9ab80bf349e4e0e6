import re
import subprocess
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from rovsar import kit as pdk

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimError(Exception):
    pass


def spiceinit(kit_root):
    osdi = Path(kit_root) / "libs.tech" / "ngspice" / "osdi"
    lines = [
        "set num_threads=1",
        "set ngbehavior=hsa",
    ]
    lines += [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def models_dir(kit_root):
    return Path(kit_root) / "libs.tech" / "ngspice" / "models"


def run(deck, folder, name="run", kit="ihp-sg13g2", pdk_root=None):
    """Runs one ngspice deck in its own folder and returns the figures it printed as name = value."""
    root = pdk.kit_root(kit, pdk_root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(root))
    deck_path = folder / f"{name}.cir"
    deck_path.write_text(deck)
    console_path = folder / f"{name}.console"
    with open(console_path, "w") as console:
        try:
            code = NGspiceSimulator.run(deck_path.name, cwd=folder, stdout=console, stderr=subprocess.STDOUT)
        except Exception as error:   # spicelib raises its own error types for a missing simulator
            raise SimError(f"ngspice did not start for {deck_path}: {error}") from error
    log_path = folder / f"{name}.log"   # spicelib sends the output to this file with -o
    if not log_path.is_file():
        raise SimError(f"ngspice wrote no log for {deck_path}")
    text = log_path.read_text(errors="replace")
    if code != 0:
        raise SimError(f"ngspice exited with {code} on {deck_path}; see {log_path}")
    return parse_figures(text, log_path)


VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_values(deck, folder, name="run", kit="ihp-sg13g2", pdk_root=None):
    """Runs a deck that ends in `print all` and returns every `name = value` line, vectors with any name."""
    run(deck, folder, name, kit, pdk_root)
    text = (Path(folder) / f"{name}.log").read_text(errors="replace")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise SimError(f"{name}.log: unparsed value line {line.strip()!r}") from error
    return values


def parse_figures(text, source="log"):
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise SimError(f"{source}: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimError(f"{source}: unparsed figure line {line.strip()!r}") from error
    return figures


def require(figures, names, source="run"):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimError(f"{source} printed no {', '.join(missing)}")
    return [figures[name] for name in names]
