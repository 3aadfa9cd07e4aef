# ----------------------------------------------------------------------------
# points.py    Run folders of the command benches' points
# ----------------------------------------------------------------------------

import os
import resource
import shutil
import subprocess
from pathlib import Path


def write_point(folder, deck, extra_init=()):
    folder.mkdir(parents=True, exist_ok=True)

    # The run folder's own init lines reach each point, with one thread forced last
    init = []
    shared_init = folder.parent / ".spiceinit"
    if shared_init.is_file():
        init = shared_init.read_text().splitlines()
    init += list(extra_init)
    init.append("set num_threads=1")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.sp").write_text(deck)


def run_ngspice(folder):
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    return result.returncode, (folder / "run.log").read_text(errors="replace")


# ==== Command benches ========================================================

class SetupError(Exception):
    pass


def bench_paths():
    # Run folder, kit header and leaf netlist that signoff hands a command bench
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as missing:
        raise SetupError(f"{missing.args[0]} is not set") from None
    if shutil.which("ngspice") is None:
        raise SetupError("ngspice is not on the path")
    run_dir.mkdir(parents=True, exist_ok=True)
    return run_dir, header, netlist


def cpu_seconds():
    usages = (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))
    return sum(usage.ru_utime + usage.ru_stime for usage in usages)
