"""Block results that the bench jobs of one sign-off run compute once a corner.

The loop and whole benches characterise the same blocks at a corner from the same decks, and
the model and mismatch benches start from the same settled bias. Each such result is computed
by the first job that asks for it and read by the others from the run's own folder, which
signoff empties at the start of every run. A job outside a sign-off run folder computes alone.
"""
import fcntl
import hashlib
import pickle
import re

from celfvc.spice import ROOT, children_cpu

# every file that a deck, a measurement or the model is made from
SOURCES = ("benches", "celfvc", "spice", "model", "rtl", "build/xschem", "build/kit", "build/osdi")
# sweep variables of the benches that no shared deck reads
SWEPT = re.compile(r"^\s*\.param\s+mdiv\s*=", re.I)

_digest = None


def source_digest():
    global _digest
    if _digest is None:
        digest = hashlib.sha256()
        for top in SOURCES:
            for path in sorted((ROOT / top).rglob("*")):
                if path.is_file() and "__pycache__" not in path.parts:
                    digest.update(str(path.relative_to(ROOT)).encode())
                    digest.update(path.read_bytes())
        _digest = digest.hexdigest()
    return _digest


def run_folder(corner):
    """The folder of the sign-off run that holds the job, or None outside one."""
    for parent in corner.folder.parents:
        if parent.name == "spec":
            return parent.parent
    return None


def corner_text(corner):
    """The corner's header without comments and sweep variables: models, supply, temperature, scales."""
    lines = corner.header.read_text().splitlines()
    return "\n".join(line for line in lines if line.strip() and not line.startswith("*") and not SWEPT.match(line))


def key(corner, name, inputs):
    text = repr((source_digest(), name, corner_text(corner), inputs))
    return hashlib.sha256(text.encode()).hexdigest()[:32]


def computed(corner, name, compute, inputs):
    """compute(), or its value as another job of the run computed it from the same inputs.

    inputs must hold everything that compute() reads beyond the corner and the sources. A value
    taken from another job has its cpu_s set to zero, and a line says where its CPU was spent.
    """
    top = run_folder(corner)
    if top is None:
        return compute()
    folder = top / "shared"
    folder.mkdir(exist_ok=True)
    stem = folder / f"{name}_{key(corner, name, inputs)}"
    stored = stem.with_suffix(".pickle")
    with open(stem.with_suffix(".lock"), "w") as lock:
        # held while computing, so a second job waits for the first job's value
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            with open(stored, "rb") as handle:
                entry = pickle.load(handle)
            value = entry["value"]
            print(f"{name}: computed by the job {entry['job']} of this run, {entry['cpu_s']:.0f} s CPU there")
            return without_cpu(value)
        before = children_cpu()
        value = compute()
        entry = {"value": value, "job": str(corner.folder.relative_to(top)), "cpu_s": children_cpu() - before}
        partial = stem.with_suffix(".partial")
        with open(partial, "wb") as handle:
            pickle.dump(entry, handle)
        partial.replace(stored)
    return value


def without_cpu(value):
    if isinstance(value, dict) and "cpu_s" in value:
        return dict(value, cpu_s=0.0)
    if isinstance(value, tuple):
        return tuple(without_cpu(item) for item in value)
    return value
