import os
import re

from .errors import MeasurementError

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


def definitions(path, found=None, visited=None):
    """Every .subckt name defined in path and in the files it includes, as a list of (name, file)."""
    found = [] if found is None else found
    visited = set() if visited is None else visited
    path = os.path.abspath(path)
    if path in visited:
        return found
    visited.add(path)
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such netlist")
    with open(path, errors="replace") as handle:
        for line in handle:
            subckt = SUBCKT.match(line)
            if subckt:
                found.append((subckt.group(1).lower(), path))
                continue
            include = INCLUDE.match(line)
            if include:
                name = include.group(1).strip("'\"")
                # ngspice resolves a relative include against the folder of the including file
                if not os.path.isabs(name):
                    name = os.path.join(os.path.dirname(path), name)
                definitions(name, found, visited)
    return found


def check_single_definitions(path):
    """Raise when a subcircuit is defined more than once, because ngspice silently keeps the first."""
    seen = {}
    for name, where in definitions(path):
        if name in seen:
            raise MeasurementError(f"subcircuit {name} is defined twice, in {seen[name]} and {where}")
        seen[name] = where
    return sorted(seen)
