"""ngspice binary raw files: the state of every node at one instant."""
import numpy as np


class RawError(ValueError):
    pass


def read_header(handle):
    names = []
    points = variables = None
    while True:
        line = handle.readline()
        if not line:
            raise RawError("raw file ends before its data")
        text = line.decode("ascii", "replace").rstrip("\n")
        if text.startswith("No. Variables:"):
            variables = int(text.split(":")[1])
        elif text.startswith("No. Points:"):
            points = int(text.split(":")[1])
        elif text.startswith("Flags:") and "real" not in text:
            raise RawError(f"only real data is read, not {text}")
        elif text.startswith("Variables:"):
            if variables is None:
                raise RawError("variables listed before their count")
            for _ in range(variables):
                fields = handle.readline().decode("ascii", "replace").split()
                if len(fields) < 3:
                    raise RawError("garbled variable line")
                names.append(fields[1])
        elif text.startswith("Binary:"):
            break
        elif text.startswith("Values:"):
            raise RawError("ascii raw files are not read; write them binary")
    if points is None or variables is None or len(names) != variables:
        raise RawError("raw header lacks its counts")
    return names, points


def state_at(path, time):
    """Every vector at the given time, interpolated between the two nearest points."""
    with open(path, "rb") as handle:
        names, points = read_header(handle)
        data = np.fromfile(handle, dtype="<f8")
    if data.size != points * len(names):
        raise RawError(f"{path}: {data.size} values for {points} points of {len(names)} vectors")
    rows = data.reshape(points, len(names))
    if names[0] != "time":
        raise RawError(f"{path}: first vector is {names[0]}, not time")
    times = rows[:, 0]
    if not times[0] <= time <= times[-1]:
        raise RawError(f"{path}: {time:g} s lies outside {times[0]:g} to {times[-1]:g} s")
    after = int(np.searchsorted(times, time))
    before = max(after - 1, 0)
    span = times[after] - times[before]
    weight = 0.0 if span == 0 else (time - times[before]) / span
    values = rows[before] + weight * (rows[after] - rows[before])
    return dict(zip(names, values))
