import os
import re
import subprocess
import time

TB = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb")

# what in ngspice's output voids a run: a stopped transient, a matrix without a solution, a vector or measure
# that a control line could not find, or any error line
FAILURES = ("timestep too small", "singular matrix", "no such vector", "simulation interrupted", "aborted",
            "fatal")


STOP_LINE = re.compile(r"^\d+: condition met: stop\b")


class MeasureError(Exception):
    """A simulation that failed, or a figure that can't be read from what it wrote."""


def without_stops(text):
    """The log less one 'simulation interrupted' line for each stop of a stop-and-resume deck; an interruption
    beyond them stays."""
    lines = text.splitlines()
    stops = sum(1 for line in lines if STOP_LINE.match(line.strip()))
    kept = []
    for line in lines:
        if stops and line.strip().lower().endswith("simulation interrupted"):
            stops -= 1
            continue
        kept.append(line)
    return "\n".join(kept)


def check_log(text, returncode, where="ngspice"):
    if returncode != 0:
        raise MeasureError(f"ngspice exited {returncode} ({where})")
    text = without_stops(text)
    low = text.lower()
    for bad in FAILURES:
        if bad in low:
            raise MeasureError(f"ngspice: '{bad}' ({where})")
    for line in text.splitlines():
        s = line.strip().lower()
        if s.startswith("error") or " failed!" in s or s.startswith("meas") and "failed" in s:
            raise MeasureError(f"ngspice: {line.strip()} ({where})")


def deck(name):
    """tb/NAME.spice as it runs from a run folder: an include that lies beside it in tb gets its full path, and any
    other (the run include that the bench writes in the run folder) is found there."""
    lines = []
    with open(os.path.join(TB, f"{name}.spice")) as f:
        for line in f.read().splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and os.path.exists(os.path.join(TB, words[1])):
                line = f".include {os.path.join(TB, words[1])}"
            lines.append(line)
    return "\n".join(lines) + "\n"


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
            # stderr has a file of its own: unbuffered, it would split the lines of the buffered stdout
            log = open(os.path.join(folder, name + ".log"), "w")
            err = open(os.path.join(folder, name + ".err"), "w")
            processes.append((subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=err),
                              log, err))
        walls = [None] * len(processes)
        while None in walls:
            for i, (process, log, err) in enumerate(processes):
                if walls[i] is None and process.poll() is not None:
                    walls[i] = time.time() - start
                    log.close()
                    err.close()
                    with open(log.name) as f, open(err.name) as g:
                        check_log(f.read() + "\n" + g.read(), process.returncode, log.name)
            if None in walls:
                time.sleep(0.2)
    finally:
        for process, log, err in processes:
            if process.poll() is None:
                process.terminate()
                process.wait()
            log.close()
            err.close()
    results = []
    for (process, log, _), wall in zip(processes, walls):
        with open(log.name) as f:
            results.append((f.read(), wall))
    return results
