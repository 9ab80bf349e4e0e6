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
