# ----------------------------------------------------------------------------
# points.py    Run folders of the command benches' points
# ----------------------------------------------------------------------------

import subprocess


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
