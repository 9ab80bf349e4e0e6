import jinja2

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.PackageLoader("rovsar.netlist", "templates"),
    trim_blocks=True,
    lstrip_blocks=True,
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render(cell, **values):
    return ENVIRONMENT.get_template(f"{cell}.spice.j2").render(**values)


def cdac(record):
    ports = ["TOP"] + [plate["net"] for plate in record["bottom_plates"]] + ["VSSA"]
    return render("cdac", ports=ports, nets=record["bottom_plates"], unit=record["unit"],
                  dummies=record["array"]["dummies"])


def sar10(record, cells):
    """The macro around the cell netlists in cells, which are included ahead of it."""
    bits = range(record["cdac"]["resolution_bits"] - 2, -1, -1)
    driven = [net["net"] for net in record["drivers"]["nets"]]
    plates = [plate["net"] for plate in record["cdac"]["bottom_plates"]]
    if plates[-1] != "VREF" or plates[:-1] != driven:
        raise ValueError(f"the array's bottom plates {plates} are not the drivers' nets {driven} and VREF")
    return render("sar10", cells="\n".join(cell.rstrip("\n") for cell in cells),
                  dp=[f"DP{bit}" for bit in bits], dn=[f"DN{bit}" for bit in bits],
                  driven_p=[f"P{net}" for net in driven], driven_n=[f"N{net}" for net in driven],
                  plates_p=[f"P{net}" for net in driven] + ["VREF"],
                  plates_n=[f"N{net}" for net in driven] + ["VREF"])
