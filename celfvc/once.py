"""Block results that one bench job uses more than once.

Each job characterises its own blocks through its own corner's header and netlist; nothing is
kept between jobs or written to disk.
"""

_values = {}


def once(name, compute, inputs=()):
    """compute(), or the value that this process already computed for the same name and inputs."""
    key = (name, repr(inputs))
    if key not in _values:
        _values[key] = compute()
    return _values[key]


def forget():
    _values.clear()
