import sys

SUPPLY = (1.71, 1.89)
TEMPERATURE = (0.0, 85.0)
CORNERS = {"tt": "tt", "ss_hot": "ss_hot", "ss_cold": "ss_cold", "ff_cold": "ff_cold"}
PROCESSES = {"tt": ("tt", "tt"), "ss": ("ss_cold", "ss_hot"), "ff": ("ff_cold", "ff_cold")}


class OperatingPointError(ValueError):
    pass


def number(text, name, bounds, unit):
    try:
        value = float(text)
    except ValueError:
        raise OperatingPointError(f"{name}={text} is not a number") from None
    if not bounds[0] <= value <= bounds[1]:
        raise OperatingPointError(f"{name}={text} is outside the specification's {bounds[0]:g} to {bounds[1]:g} {unit}")
    return value


def choose(corner, vdd="", temperature=""):
    """Sign-off corner and --at options for a process or corner name, supply and temperature."""
    corner = corner.strip()
    temp = number(temperature, "T", TEMPERATURE, "C") if temperature else None
    supply = number(vdd, "VDD", SUPPLY, "V") if vdd else None

    if corner in CORNERS:
        name = CORNERS[corner]
    elif corner in PROCESSES:
        cold, hot = PROCESSES[corner]
        name = hot if temp is not None and temp >= 42.5 else cold
        if corner == "ss" and temp is None:
            name = hot
    else:
        allowed = ", ".join(list(PROCESSES) + [name for name in CORNERS if name not in PROCESSES])
        raise OperatingPointError(f"CORNER={corner} is unknown; allowed: {allowed}")

    options = []
    if supply is not None:
        options.append(f"--at vdd={supply:g}")
    if temp is not None:
        options.append(f"--at temp={temp:g}")
    return name, " ".join(options)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    argv = list(argv) + [""] * (3 - len(argv))
    try:
        name, options = choose(*argv[:3])
    except OperatingPointError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(name)
    print(options)
    return 0


if __name__ == "__main__":
    sys.exit(main())
