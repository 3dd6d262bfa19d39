# Study tables in Markdown

import re
from pathlib import Path

from spoke_gates import catalog
from spoke_gates.characterise import corners
from spoke_gates.seu import scope, search, source, study, table

CELLS = (*catalog.CELLS, study.KIT_CELL)
CLASSES = ("input", "storage", "stack", "keeper", "Schmitt", "gate output", "Q")
NOMINAL = f"ta{source.TA * 1e12:g}_tb{source.TB * 1e12:g}"


class ReportError(ValueError):
    pass


def node_class(cell, node):
    storage = study.KIT_STORAGE if cell == study.KIT_CELL else "qb"
    if node == "Q":
        return "Q"
    if node == storage:
        return "storage"
    if re.fullmatch(r"[A-C]", node):
        return "input"
    if cell == study.KIT_CELL and node == "set_n":
        return "gate output"
    if "." in node or re.fullmatch(r"(set|reset)(\d+|_[a-z])", node):
        return "stack"
    if re.fullmatch(r"keep_[np]|hold[01](_\d+)?", node):
        return "keeper"
    if node.startswith("schmitt_"):
        return "Schmitt"
    raise ReportError(f"{cell}: node {node} belongs to no class")


def fc(value, ceiling):
    return f"{value:.2f}" if value is not None else f"above {ceiling:g}"


def study_table(folder, cell, corner, label=NOMINAL):
    return study.read(Path(folder) / f"{cell}.{corner}.{label}.csv")


def least(rows, keep, field="high"):
    """The least upset charge among the rows that keep picks, or None when none upset."""
    found = [entry[field] for key, entry in rows.items() if keep(key) and entry[field] is not None]
    return min(found, default=None)


def classes_table(folder, ci_folder):
    """Least critical charge of each node class, in the 30 fC search and continued to 200 fC. The 30 fC
    figure is CI's table where CI strikes the cell at that corner, else the study's runs up to 30 fC."""
    names = [corner.name for corner in corners.load()]
    heads = [f"{kind} {name.split('_')[0]}" for name in names for kind in ("30 fC", "200 fC")]
    lines = ["| Cell | Node class | " + " | ".join(heads) + " |", "|---|---|" + "---|" * len(heads)]
    for cell in CELLS:
        tables = {name: study_table(folder, cell, name) for name in names}
        struck = [] if cell == study.KIT_CELL else scope.ci_corners(cell)
        present = {node_class(cell, key[1]) for rows in tables.values() for key in rows}
        for kind in CLASSES:
            if kind not in present:
                continue
            cells = []
            for name in names:
                rows = tables[name]
                if name in struck:
                    ci = table.read(Path(ci_folder) / f"{cell}.{name}.csv")
                    if set(ci) != set(rows):
                        raise ReportError(f"{cell} at {name}: the study strikes other rows than CI")
                    within = least(ci, lambda key: node_class(cell, key[1]) == kind)
                else:
                    within = least(rows, lambda key: node_class(cell, key[1]) == kind)
                    within = within if within is not None and within <= search.FIRST_FC else None
                extended = least(rows, lambda key: node_class(cell, key[1]) == kind)
                cells += [fc(within, search.FIRST_FC), fc(extended, study.EXTENDED_FC)]
            lines.append(f"| {cell} | {kind} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def node_table(folder, cell):
    """Critical charge of every node, sense and held state at every corner, continued to 200 fC."""
    names = [corner.name for corner in corners.load()]
    tables = [study_table(folder, cell, name) for name in names]
    states = list(dict.fromkeys(key[0] for key in tables[0]))
    strikes = list(dict.fromkeys((key[1], key[2]) for key in tables[0]))
    lines = ["| Node | Strike | " + " | ".join(states) + " |", "|---|---|" + "---|" * len(states)]
    for node, sense in strikes:
        values = []
        for state in states:
            found = [rows[(state, node, sense)]["high"] for rows in tables]
            values.append(" / ".join("-" if value is None else f"{value:.1f}" for value in found))
        lines.append(f"| {node} | {sense} | " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n"


def output_table(folder):
    """Q struck against its level: critical and transient charge at every corner."""
    names = [corner.name for corner in corners.load()]
    heads = [f"{kind} {name.split('_')[0]}" for name in names for kind in ("critical", "transient")]
    lines = ["| Cell | Held state | Strike | " + " | ".join(heads) + " |", "|---|---|---|" + "---|" * len(heads)]
    for cell in CELLS:
        tables = [study_table(folder, cell, name) for name in names]
        for (state, node, sense) in tables[0]:
            if node != "Q" or (sense == "down") != state.endswith("Q=1"):
                continue
            values = []
            for rows in tables:
                entry = rows[(state, node, sense)]
                values += [study.charge_text(entry["low"], entry["high"], study.EXTENDED_FC),
                           study.charge_text(entry["transient_low"], entry["transient_high"], study.EXTENDED_FC)]
            lines.append(f"| {cell} | {state} | {sense} | " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n"


def where(rows, keep):
    """The least upset charge of the picked rows with its node, sense and state."""
    found = [(entry["high"], key) for key, entry in rows.items() if keep(key) and entry["high"] is not None]
    if not found:
        return f"above {study.EXTENDED_FC:g}"
    value, (state, node, sense) = min(found)
    return f"{value:.2f} ({node} {sense}, {state})"


def sweep_table(folder):
    typical = corners.load()[0].name
    lines = ["| Setting | ta (ps) | tb (ps) | " +
             " | ".join(f"{cell} Q | {cell} least" for cell in study.SWEEP_CELLS) + " |",
             "|---|---|---|" + "---|---|" * len(study.SWEEP_CELLS)]
    for label, ta, tb in study.SETTINGS:
        values = []
        for cell in study.SWEEP_CELLS:
            rows = study_table(folder, cell, typical, f"ta{ta * 1e12:g}_tb{tb * 1e12:g}")
            values += [where(rows, lambda key: key[1] == "Q"), where(rows, lambda key: True)]
        lines.append(f"| {label} | {ta * 1e12:g} | {tb * 1e12:g} | " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n"


def read_csv(path, columns):
    rows = list(table.csv_rows(path, columns))
    if not rows or any(None in row.values() or None in row for row in rows):
        raise ReportError(f"{path} holds no rows or a garbled one")
    return rows


def spacing_table(path, folder):
    names = [corner.name for corner in corners.load()]
    label = " / ".join(name.split("_")[0] for name in names)
    lines = [f"| Cell | Node | Node | Distance (um) | First node, {label} (fC) | Second node, {label} (fC) |",
             "|---|---|---|---|---|---|"]
    for row in read_csv(path, ("cell", "node_a", "node_b", "distance_um")):
        tables = [study_table(folder, row["cell"], name) for name in names]
        charges = []
        for node in (row["node_a"], row["node_b"]):
            found = [least(rows, lambda key: key[1].lower() == node) for rows in tables]
            charges.append(" / ".join(fc(value, study.EXTENDED_FC) for value in found))
        lines.append(f"| {row['cell']} | {row['node_a']} | {row['node_b']} | {row['distance_um']} | "
                     f"{charges[0]} | {charges[1]} |")
    return "\n".join(lines) + "\n"


def stage_table(path):
    lines = ["| Cell | Corner | Pull-down (uA) | Pull-up (uA) | QB where Q falls (V) | QB where Q rises (V) | "
             "Hysteresis (mV) |", "|---|---|---|---|---|---|---|"]
    for row in read_csv(path, ("cell", "corner", "pull_down_ua", "pull_up_ua", "qb_at_q_fall_v", "qb_at_q_rise_v",
                               "hysteresis_mv")):
        lines.append(f"| {row['cell']} | {row['corner']} | {row['pull_down_ua']} | {row['pull_up_ua']} | "
                     f"{row['qb_at_q_fall_v']} | {row['qb_at_q_rise_v']} | {row['hysteresis_mv']} |")
    return "\n".join(lines) + "\n"


def sections(folder, ci_folder):
    """Every table of the study by name."""
    found = {"classes": classes_table(folder, ci_folder), "output": output_table(folder),
             "sweep": sweep_table(folder), "spacing": spacing_table(Path(ci_folder) / "spacing.csv", folder),
             "stage": stage_table(Path(folder) / "stage.csv")}
    for cell in CELLS:
        found[f"nodes {cell}"] = node_table(folder, cell)
    return found
