import os
import subprocess
import time

# what in ngspice's output voids a run: a stopped transient, a matrix without a solution, a vector or measure
# that a control line could not find, or any error line
FAILURES = ("timestep too small", "singular matrix", "no such vector", "simulation interrupted", "aborted",
            "fatal")


class MeasureError(Exception):
    """A simulation that failed, or a figure that can't be read from what it wrote."""


def check_log(text, returncode, where="ngspice"):
    if returncode != 0:
        raise MeasureError(f"ngspice exited {returncode} ({where})")
    low = text.lower()
    for bad in FAILURES:
        if bad in low:
            raise MeasureError(f"ngspice: '{bad}' ({where})")
    for line in text.splitlines():
        s = line.strip().lower()
        if s.startswith("error") or " failed!" in s or s.startswith("meas") and "failed" in s:
            raise MeasureError(f"ngspice: {line.strip()} ({where})")


def write_spiceinit(folder):
    """signoff's header for a command bench carries no OSDI lines, so each run folder loads the kit's compiled
    device models (PSP 103 MOS, r3_cmc resistors, MOS varactors) on one thread."""
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            f.write(f"osdi {osdi}/{model}.osdi\n")


def run(folder, name, text=None):
    """ngspice on folder/name.sp, written from text when given; its log and the wall time. Any failure raises."""
    return run_side_by_side([folder], name, [text])[0]


def run_side_by_side(folders, name, texts=None):
    """ngspice on name.sp in each folder at once, one process a folder; [(log, wall time)]. The first failure
    stops the others and raises."""
    texts = texts or [None] * len(folders)
    processes = []
    start = time.time()
    try:
        for folder, text in zip(folders, texts):
            path = os.path.join(folder, name + ".sp")
            if text is not None:
                with open(path, "w") as f:
                    f.write(text)
            log = open(os.path.join(folder, name + ".log"), "w")
            processes.append((subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log,
                                               stderr=subprocess.STDOUT), log, folder))
        walls = [None] * len(processes)
        while None in walls:
            for i, (process, log, folder) in enumerate(processes):
                if walls[i] is None and process.poll() is not None:
                    walls[i] = time.time() - start
                    log.close()
                    with open(log.name) as f:
                        check_log(f.read(), process.returncode, log.name)
            if None in walls:
                time.sleep(0.2)
    finally:
        for process, log, _ in processes:
            if process.poll() is None:
                process.terminate()
                process.wait()
            log.close()
    results = []
    for (process, log, _), wall in zip(processes, walls):
        with open(log.name) as f:
            results.append((f.read(), wall))
    return results
