import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from inlaycell.errors import Stop, read_text
from inlaycell.kit import kit_folder

LIMITS = Path("signoff/inlaycell.limits.toml")
NGSPICE_DIR = "libs.tech/ngspice"
MOS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
RES_SECTIONS = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"


@dataclass
class Run:
    name: str
    deck: str                      # the deck's text, with no models and no .end
    outputs: list = field(default_factory=list)   # files that the deck writes with wrdata
    measures: list = field(default_factory=list)  # .meas names that the run must print


@dataclass
class Configuration:
    corners: dict                  # name: Corner, an included file's ahead of the file's own
    specs: list                    # the [[spec]] tables of every file


def configuration(path, root=".", including=()):
    """Corners and [[spec]] rows of a signoff configuration or limits file and of every file it includes.

    Included paths are taken from root, as signoff takes them from the project's. A corner named twice
    stops, because signoff lets no file override another.
    """
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise Stop(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise Stop(f"{path}: not TOML: {error}") from None

    # included files first
    included = table.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise Stop(f"{path}: include is neither a path nor a list of paths")
    found = Configuration({}, [])
    for name in included:
        target = Path(root) / name
        if target.resolve() in including or target.resolve() == path.resolve():
            raise Stop(f"{path}: includes {name}, which includes it again")
        if not target.is_file():
            raise Stop(f"{path}: includes {name}, which does not exist")
        inner = configuration(target, root, (*including, path.resolve()))
        add_corners(found, inner.corners.values(), target)
        found.specs += inner.specs

    # own corners and rows
    own = []
    for entry in table.get("corner", []):
        try:
            name, process, vdd, temp = entry["name"], entry["process"], entry["vdd"], entry["temp"]
        except KeyError as error:
            raise Stop(f"{path}: a [[corner]] has no {error.args[0]}") from None
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", str(name)):
            raise Stop(f"{path}: corner '{name}' is not a name that a run folder can carry")
        if not (is_number(vdd) and is_number(temp)):
            raise Stop(f"{path}: corner {name} gives vdd or temp as other than a number")
        own.append(Corner(name, process, float(vdd), float(temp), entry.get("res", "typ")))
    add_corners(found, own, path)
    found.specs += [row for row in table.get("spec", []) if isinstance(row, dict)]
    return found


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def add_corners(found, corners, path):
    for corner in corners:
        if corner.name in found.corners:
            raise Stop(f"{path}: corner {corner.name} is given twice")
        found.corners[corner.name] = corner


def corners(names, limits=LIMITS, root="."):
    """Corners by name, from the locked limits file or a configuration. A name that it does not hold stops."""
    return choose(configuration(limits, root), names, limits)


def choose(found, names, path):
    chosen = []
    for name in names:
        if name not in found.corners:
            raise Stop(f"corner {name}: not in {path} (it holds {', '.join(found.corners) or 'none'})")
        corner = found.corners[name]
        if corner.process not in MOS_SECTIONS or corner.res not in RES_SECTIONS:
            raise Stop(f"corner {name}: process {corner.process} or res {corner.res} has no model section")
        chosen.append(corner)
    return chosen


def grid_of(found, prefix):
    """The temp and vdd lists of the at tables on the rows whose figure begins with prefix.

    Returns {} where no such row has at. Rows with different at tables stop, and so does an at key other
    than temp and vdd, because header() sets nothing else.
    """
    chosen, source = None, None
    for row in found.specs:
        if not str(row.get("figure", "")).startswith(prefix) or "at" not in row:
            continue
        at = row["at"]
        if not isinstance(at, dict):
            raise Stop(f"spec {row.get('name')}: at is not a table")
        axes = {}
        for key, values in at.items():
            if key not in ("temp", "vdd"):
                raise Stop(f"spec {row.get('name')}: at sets {key}, and {prefix} sets only temp and vdd")
            values = values if isinstance(values, list) else [values]
            if not values or not all(is_number(value) for value in values):
                raise Stop(f"spec {row.get('name')}: at {key} is not a number or a list of numbers")
            axes[key] = sorted({float(value) for value in values})
        if chosen is None:
            chosen, source = axes, row.get("name")
        elif axes != chosen:
            raise Stop(f"spec {row.get('name')}: at {axes} disagrees with {chosen} on spec {source}; "
                       f"the {prefix} rows must share one grid")
    return chosen or {}


def points(corners, vdds=None, temps=None):
    """Each corner at every combination of the supplies and temperatures given.

    An axis not given stays at each corner's own value. With neither, the points are the corners themselves.
    """
    if not vdds and not temps:
        return list(corners)
    if vdds and min(vdds) <= 0:
        raise Stop(f"vdd {min(vdds):g} V: a supply must be above 0")
    found = []
    for corner in corners:
        for vdd in dict.fromkeys(vdds or [corner.vdd]):
            for temp in dict.fromkeys(temps or [corner.temp]):
                found.append(Corner(f"{corner.name}_{vdd:g}V_{temp:g}C", corner.process, vdd, temp, corner.res))
    return found


def spiceinit(pdk=None):
    """The .spiceinit text: one osdi line for each of the kit's compiled models, and one thread."""
    osdi = kit_folder(pdk) / NGSPICE_DIR / "osdi"
    libraries = sorted(osdi.glob("*.osdi"))
    if not libraries:
        raise Stop(f"{osdi}: no .osdi files")
    lines = [f"osdi '{library}'" for library in libraries]
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def header(corner, pdk=None):
    """Model sections, temperature and supply for one corner."""
    models = kit_folder(pdk) / NGSPICE_DIR / "models"
    return "\n".join([
        f".lib '{models / 'cornerMOSlv.lib'}' {MOS_SECTIONS[corner.process]}",
        f".lib '{models / 'cornerRES.lib'}' {RES_SECTIONS[corner.res]}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
    ])


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise Stop("ngspice: not on PATH")
    return path


def run(job, folder, pdk=None):
    """Runs one deck in its own folder with HOME unset, and reads back the files it writes.

    Returns {output name: numpy array} and {measure name: float}. A run that fails, leaves an output
    missing or empty, or prints a measure twice, not at all or as other than a number, stops with the
    deck's path.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk), encoding="utf-8")
    deck = folder / f"{job.name}.cir"
    deck.write_text(job.deck.rstrip() + "\n.end\n", encoding="utf-8")
    for output in job.outputs:
        (folder / output).unlink(missing_ok=True)

    environment = {key: value for key, value in os.environ.items() if key != "HOME"}
    done = subprocess.run([ngspice(), "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{job.name}.log").write_text(log, encoding="utf-8")
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or failed:
        why = failed[0] if failed else f"ngspice exited {done.returncode}"
        raise Stop(f"{deck}: {why}")

    results = {}
    for output in job.outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise Stop(f"{deck}: wrote no {output}")
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise Stop(f"{deck}: {output} is not a table of numbers: {error}") from None
        if not np.all(np.isfinite(data)):
            raise Stop(f"{deck}: {output} holds a NaN or an infinity")
        results[output] = data

    wanted = {name.lower() for name in job.measures}
    printed = {}
    for line in done.stdout.splitlines():
        match = re.match(r"(\w+)\s+=\s+(\S+)", line)
        if not match or match.group(1).lower() not in wanted:
            continue
        if match.group(1).lower() in printed:
            raise Stop(f"{deck}: measure {match.group(1)} is printed twice")
        printed[match.group(1).lower()] = match.group(2)
    for name in job.measures:
        if name.lower() not in printed:
            raise Stop(f"{deck}: measure {name} is not printed")
        try:
            figure = float(printed[name.lower()])
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise Stop(f"{deck}: measure {name} reads '{printed[name.lower()]}', not a number")
        results[name] = figure
    return results


def bench(path, netlist, corner, name, measures):
    """A Run of one of the project's bench decks on a netlist at a corner, as signoff runs it.

    The deck keeps its title line, gets the corner's models and supply and the netlist, and loses its .end.
    """
    lines = read_text(path, "bench").rstrip().splitlines()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    if not lines:
        raise Stop(f"{path}: an empty bench")
    deck = "\n".join([lines[0], header(corner).rstrip(), f".include '{Path(netlist).resolve()}'", *lines[1:]])
    return Run(name, deck, measures=list(measures))


def run_all(jobs, folder, label, pdk=None, workers=None):
    """Runs jobs on a pool of workers, one folder each, with a progress line for each run."""
    folder = Path(folder)
    workers = workers or len(os.sched_getaffinity(0))
    total = len(jobs)
    used = min(workers, total)
    print(f"{label}: {total} ngspice run{'s' if total != 1 else ''} on {used} worker{'s' if used != 1 else ''}",
          file=sys.stderr)

    def one(indexed):
        index, job = indexed
        results = run(job, folder / job.name, pdk)
        print(f"{label}: run {index + 1} of {total} ({job.name}) done", file=sys.stderr)
        return results

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, enumerate(jobs)))
