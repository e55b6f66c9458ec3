"""Configuration files with their includes"""

import os
import tomllib


class ConfigError(Exception):
    pass


def load_with_includes(path):
    """Return the tables of a TOML configuration and of every file it includes, includes first."""
    tables, seen = [], set()

    def read(name):
        if name in seen:
            return
        seen.add(name)
        if not os.path.isfile(name):
            raise ConfigError(f"{name}: missing")
        with open(name, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise ConfigError(f"{name}: {error}") from None
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            read(other)
        tables.append(data)

    read(path)
    return tables
