import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from inlaycell.errors import Stop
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


def corners(names, limits=LIMITS):
    """Corners by name, from the locked limits file. A name that the file does not hold stops."""
    path = Path(limits)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise Stop(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise Stop(f"{path}: not TOML: {error}") from None
    known = {}
    for entry in table.get("corner", []):
        try:
            known[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                          float(entry["temp"]), entry.get("res", "typ"))
        except KeyError as error:
            raise Stop(f"{path}: a [[corner]] has no {error.args[0]}") from None
    chosen = []
    for name in names:
        if name not in known:
            raise Stop(f"corner {name}: not in {path} (it holds {', '.join(known) or 'none'})")
        corner = known[name]
        if corner.process not in MOS_SECTIONS or corner.res not in RES_SECTIONS:
            raise Stop(f"corner {name}: process {corner.process} or res {corner.res} has no model section")
        chosen.append(corner)
    return chosen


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

    Returns {output name: numpy array}. A run that fails, or leaves an output missing or empty,
    stops with the deck's path.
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
    return results


def run_all(jobs, folder, label, pdk=None, workers=None):
    """Runs jobs on a pool of workers, one folder each, with a progress line for each run."""
    folder = Path(folder)
    workers = workers or os.cpu_count() or 1
    total = len(jobs)
    print(f"{label}: {total} ngspice runs on {min(workers, total)} workers", file=sys.stderr)

    def one(indexed):
        index, job = indexed
        results = run(job, folder / job.name, pdk)
        print(f"{label}: run {index + 1} of {total} ({job.name}) done", file=sys.stderr)
        return results

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, enumerate(jobs)))
