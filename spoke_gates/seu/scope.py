# Corners that CI strikes

import tomllib
from pathlib import Path

from spoke_gates.characterise import corners

CONFIG = Path(__file__).resolve().parents[2] / "signoff" / "spoke_gates.toml"
ROWS = ("strike_runs", "strike_table")


class ScopeError(ValueError):
    pass


def ci_corners(cell, config=CONFIG, known=None):
    """The corners at which CI strikes a cell: those that the sign-off rows of its strike bench
    name, or every corner of the specification where they name none. Both rows must be there
    and agree, and every corner they name must be one of the specification."""
    known = [corner.name for corner in (known or corners.load())]
    config = Path(config)
    try:
        with config.open("rb") as stream:
            rows = tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ScopeError(f"{config} cannot be read: {error}") from None
    found = {}
    for kind in ROWS:
        named = [row for row in rows if row.get("name") == f"{kind}_{cell}"]
        if len(named) != 1:
            raise ScopeError(f"{config} holds {len(named)} rows named {kind}_{cell}, not one, and a catalogue "
                             f"cell is struck only once its strike rows are there")
        listed = named[0].get("corners", known)
        if not isinstance(listed, list) or not listed or not all(isinstance(name, str) for name in listed):
            raise ScopeError(f"{config}: {kind}_{cell} names its corners as {listed!r}, not a list of names")
        unknown = [name for name in listed if name not in known]
        if unknown:
            raise ScopeError(f"{config}: {kind}_{cell} names corner {unknown[0]}, which the specification "
                             f"does not have")
        if "corners" in named[0] and not str(named[0].get("reason", "")).strip():
            raise ScopeError(f"{config}: {kind}_{cell} names its corners without a reason")
        found[kind] = [name for name in known if name in listed]
    if found["strike_runs"] != found["strike_table"]:
        raise ScopeError(f"{config}: strike_runs_{cell} names corners {found['strike_runs']} and "
                         f"strike_table_{cell} {found['strike_table']}")
    return found["strike_table"]
