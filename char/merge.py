"""Join the figures of cells characterised one at a time into one corner's results and Liberty."""

import argparse
import json
import sys
from pathlib import Path

from . import liberty
from .spice import CharError

COMMAND = "python3 -m char.merge"


def read(path):
    """One cell run's results, as python3 -m char --results writes them."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharError(f"missing results {path}; run python3 -m char --results {path} first") from None
    except json.JSONDecodeError as error:
        raise CharError(f"unreadable results {path}: {error}") from None
    for key in ("corner", "cells", "runs", "seconds", "jobs"):
        if key not in data:
            raise CharError(f"results {path} have no {key}")
    if not isinstance(data["corner"], dict) or "name" not in data["corner"]:
        raise CharError(f"results {path} have no corner name")
    if not isinstance(data["cells"], list) or not data["cells"]:
        raise CharError(f"results {path} hold no cell")
    return data


def merge(corner_name, parts):
    """The cells of every part in the given order, all at corner_name and each cell once."""
    if not parts:
        raise CharError("no results to join")
    corner = None
    cells, seen, runs_of_parts = [], set(), []
    runs, seconds, jobs = 0, 0, 0
    for path, data in parts:
        if data["corner"]["name"] != corner_name:
            raise CharError(f"results {path} are at {data['corner']['name']}, not {corner_name}")
        if corner is not None and data["corner"] != corner:
            raise CharError(f"results {path} hold other corner settings than the parts before them")
        corner = data["corner"]
        for cell in data["cells"]:
            if cell["name"] in seen:
                raise CharError(f"results {path} hold {cell['name']} a second time")
            seen.add(cell["name"])
            cells.append(cell)
        runs += data["runs"]
        seconds += data["seconds"]
        jobs = max(jobs, data["jobs"])
        runs_of_parts.append({"cells": [cell["name"] for cell in data["cells"]], "runs": data["runs"],
                              "seconds": data["seconds"], "jobs": data["jobs"]})
    return {"corner": corner, "cells": cells, "runs": runs, "seconds": seconds, "jobs": jobs, "parts": runs_of_parts}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--results", required=True, help="JSON of every cell's figures")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("parts", nargs="+", help="results of one cell run each, in the Liberty's order")
    arguments = parser.parse_args(argv)
    try:
        print(f"== join {len(arguments.parts)} results at {arguments.corner}", flush=True)
        data = merge(arguments.corner, [(path, read(path)) for path in arguments.parts])
        text = liberty.library(data)
        Path(arguments.results).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.results).write_text(json.dumps(data, indent=1) + "\n")
        Path(arguments.liberty).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.liberty).write_text(text)
        print(f"== wrote {arguments.results} and {arguments.liberty}, {len(data['cells'])} cells", flush=True)
    except CharError as error:
        print(f"char.merge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
