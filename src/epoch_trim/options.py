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
    join_cap = options["solver"].get("join_access_cap", options["solver"]["access_cap"])
    if not isinstance(join_cap, int) or isinstance(join_cap, bool) or join_cap < 2:
        raise BuildError(f"{path}: join_access_cap in [solver] must be a whole number of at least 2, "
                         f"the free points every pin keeps")
    unequal = options["solver"].get("unequal_widths", True)
    if not isinstance(unequal, bool):
        raise BuildError(f"{path}: unequal_widths in [solver] must be true or false")
    if not unequal and not str(options["solver"].get("unequal_widths_reason", "")).strip():
        raise BuildError(f"{path}: unequal_widths = false needs an unequal_widths_reason in [solver]")
    # an entry with crossing = "NET" sets that net's crossing at this place in the order of both rows
    entries = options["slice"]
    crossings = [entry for entry in entries if "crossing" in entry]
    options["slice"] = [entry for entry in options["slice"] if "crossing" not in entry]
    for entry in crossings:
        if not isinstance(entry["crossing"], str) or not entry["crossing"].strip() or set(entry) != {"crossing"}:
            raise BuildError(f"{path}: a crossing entry holds only crossing = \"NET\", the net that it carries")
    nets = [entry["crossing"] for entry in crossings]
    if len(set(nets)) != len(nets):
        raise BuildError(f"{path}: a net has two crossing entries")
    for number, entry in enumerate(options["slice"], 1):
        for key in ("name", "devices"):
            if key not in entry:
                raise BuildError(f"{path}: slice {number} has no '{key}'")
    rows = [entry.get("row") for entry in options["slice"]]
    if crossings and not any(row is not None for row in rows):
        raise BuildError(f"{path}: crossing entries belong to a double-height cell, whose slices name their rows")
    options["order"] = [("crossing", entry["crossing"]) if "crossing" in entry else ("slice", entry["name"])
                        for entry in entries] if crossings else None
    if any(row is not None for row in rows):
        if any(row not in ROWS for row in rows):
            raise BuildError(f"{path}: in a double-height cell every slice needs a row, bottom or top")
        if set(rows) != set(ROWS):
            raise BuildError(f"{path}: a double-height cell needs slices in both rows")
    for device, reason in options["sizes"].items():
        if not isinstance(reason, str) or not reason.strip():
            raise BuildError(f"{path}: no reason given for the size of {device}")
    return options
