"""Reading of a signoff configuration and its includes."""

import os
import tomllib


class ConfigError(Exception):
    pass


def load_toml(path):
    """One configuration file as a dict, without its includes."""
    if not os.path.isfile(path):
        raise ConfigError(f"no configuration {path}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}")


def read_config(path, root="."):
    """Return the corners, benches and rows of a configuration, with those of its includes.

    Includes are resolved against the project's root, as signoff resolves them.
    """
    merged = {"corner": [], "bench": [], "spec": []}
    seen = set()

    def load(name):
        full = name if os.path.isabs(name) else os.path.join(root, name)
        key = os.path.realpath(full)
        if key in seen:
            raise ConfigError(f"{name} is included twice")
        seen.add(key)
        data = load_toml(full)

        # Includes first, so their corners and rows come ahead
        include = data.get("include", [])
        for other in [include] if isinstance(include, str) else include:
            load(other)
        for table in merged:
            merged[table] += data.get(table, [])

    load(path)
    return merged


def own_corners(path):
    """Names of the corners that a configuration file itself declares."""
    data = load_toml(path)
    return [corner["name"] for corner in data.get("corner", [])]


def row(config, name):
    """The [[spec]] row of that name."""
    for entry in config["spec"]:
        if entry.get("name") == name:
            return entry
    raise ConfigError(f"no row {name}")


def figure_units(config):
    """Unit of each BENCH.NAME figure, from the rows that give one."""
    units = {}
    for entry in config["spec"]:
        if entry.get("unit") and "figure" in entry:
            units.setdefault(entry["figure"], entry["unit"])
    return units
