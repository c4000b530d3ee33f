import tomllib


ROWS = ("bottom", "top")        # rows of a double-height cell, from VSS at y = 0


class BuildError(Exception):
    pass


def read_options(path):
    try:
        with open(path, "rb") as handle:
            options = tomllib.load(handle)
    except OSError as error:
        raise BuildError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{path}: {error}") from None
    for key in ("summary", "supplies", "function", "solver", "slice", "sizes", "nearest"):
        if key not in options:
            raise BuildError(f"{path}: no '{key}'")
    for key in ("place_limit", "route_limit", "access_cap", "extra_sites", "place_tries"):
        if key not in options["solver"]:
            raise BuildError(f"{path}: no '{key}' in [solver]")
    unequal = options["solver"].get("unequal_widths", True)
    if not isinstance(unequal, bool):
        raise BuildError(f"{path}: unequal_widths in [solver] must be true or false")
    if not unequal and not str(options["solver"].get("unequal_widths_reason", "")).strip():
        raise BuildError(f"{path}: unequal_widths = false needs an unequal_widths_reason in [solver]")
    for number, entry in enumerate(options["slice"], 1):
        for key in ("name", "devices"):
            if key not in entry:
                raise BuildError(f"{path}: slice {number} has no '{key}'")
    rows = [entry.get("row") for entry in options["slice"]]
    if any(row is not None for row in rows):
        if any(row not in ROWS for row in rows):
            raise BuildError(f"{path}: in a double-height cell every slice needs a row, bottom or top")
        if set(rows) != set(ROWS):
            raise BuildError(f"{path}: a double-height cell needs slices in both rows")
    for device, reason in options["sizes"].items():
        if not isinstance(reason, str) or not reason.strip():
            raise BuildError(f"{path}: no reason given for the size of {device}")
    return options
