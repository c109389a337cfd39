import dataclasses
import math
import re
import sys
from pathlib import Path

from benches import mismatch as samples
from benches import vco
from celfvc import measure, mismatch, spice

STAGES = 5
STAGE_CELLS = tuple(f"vco_cell_stage{stage}" for stage in range(1, STAGES + 1))
CELLS = ("cgm_bias", "vco_bias") + STAGE_CELLS
RING = Path(__file__).resolve().parent.parent / "spice/vco_ring.sp"
# each seed's bias runs on from the nominal settled state in runs of RESETTLE, each from the end
# of the one before, until VBN and VBC hold still over the last 20 ns of a run; a cold start took
# 300 ns and left seed 21 at ff still moving
RESETTLE = 100e-9
RESETTLE_RUNS = 5


@dataclasses.dataclass(frozen=True)
class End:
    figure: str
    band: int
    vctrl: float
    # fastest and slowest a seed is expected to run, which set the point's step and window
    estimates: tuple
    pick: object
    limit: str


ENDS = {
    "ff": End("low_worst_ghz", 7, 0.20, (3.2e9, 1.0e9), max, "at most 2.5 GHz"),
    "ss": End("high_worst_ghz", 0, 0.50, (7.0e9, 2.8e9), min, "at least 4.0 GHz"),
}


def end_at(process):
    """The range end that a process corner judges."""
    try:
        return ENDS[process]
    except KeyError:
        raise measure.MeasurementError(
            f"no range end is judged at process {process!r}, only at {', '.join(ENDS)}") from None


def worst(frequencies, pick):
    """The seed and frequency that pick (max or min) chooses over every seed."""
    if not frequencies:
        raise measure.MeasurementError("no seed gave a frequency")
    for seed, freq in frequencies.items():
        if not (isinstance(freq, float) and math.isfinite(freq) and freq > 0):
            raise measure.MeasurementError(f"seed {seed} gave no frequency ({freq!r})")
    seed = pick(frequencies, key=frequencies.get)
    return seed, frequencies[seed]


def staged(netlist_text, ring_text):
    """The netlist with a copy of vco_cell for every stage and vco_ring wired to them.

    The ring deck instantiates vco_cell five times, and one mismatched definition would give every
    stage the same draws, so each stage gets its own copy. ngspice keeps the first definition of a
    subcircuit, so this vco_ring takes the place of the one that the ring deck includes after it.
    """
    cell = re.search(r"^\.subckt\s+vco_cell\s.*?^\.ends\b[^\n]*", netlist_text, re.I | re.M | re.S)
    if cell is None:
        raise measure.MeasurementError("no vco_cell subcircuit in the netlist")
    copies = [re.sub(r"^(\.subckt\s+)vco_cell\b", rf"\g<1>{name}", cell.group(0), flags=re.I)
              for name in STAGE_CELLS]
    ring, count = re.subn(r"^(xs(\d)\s.*\s)vco_cell\s*$", lambda match: match.group(1) +
                          STAGE_CELLS[int(match.group(2)) - 1], ring_text, flags=re.I | re.M)
    if count != STAGES:
        raise measure.MeasurementError(f"{count} vco_cell stages found in vco_ring, {STAGES} expected")
    return "\n".join([netlist_text.rstrip("\n")] + copies + [ring.rstrip("\n")]) + "\n"


def seed_bias(sample, nominal):
    """The seed's settled bias, run on from the nominal state."""
    state = nominal
    for attempt in range(1, RESETTLE_RUNS + 1):
        try:
            return vco.settled_from(sample, state, RESETTLE)
        except vco.Unsettled as error:
            print(f"{sample.folder.name}: {error} of run {attempt}")
            state = error.state
    raise vco.Unsettled(f"{sample.folder.name}: the bias has not settled after {RESETTLE_RUNS} runs "
                        f"of {RESETTLE * 1e9:.0f} ns")


def seed_frequency(corner, seed, end, nominal):
    """The ring's frequency at the end's point with the seed's mismatch, bias settled on its own."""
    sample, draws = samples.sampled(corner, seed, CELLS)
    # every seed works in its own folder, because the settled bias is kept once a folder
    sample = dataclasses.replace(sample, folder=corner.folder / f"seed{seed}")
    initial = seed_bias(sample, nominal)
    rows, _ = vco.tuning_table(sample, [end.band], [end.vctrl], initial, end.estimates)
    if len(rows) != 1:
        raise measure.MeasurementError(f"seed {seed}: {len(rows)} points measured, one expected")
    return rows[0][2], len(draws)


def main():
    corner = spice.Corner.from_env()
    end = end_at(corner.process)
    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist = corner.folder / "netlist_staged.sp"
    netlist.write_text(staged(corner.netlist.read_text(), RING.read_text()))
    corner = dataclasses.replace(corner, netlist=netlist)
    print(f"range end at {corner.name}, {corner.vdd:.3f} V: band {end.band} at VCTRL {end.vctrl:.2f} V, "
          f"vt_sigma {corner.params['vt_sigma'] * 1e3:.1f} mV for two fins on cgm_bias, vco_bias and "
          f"each of the {STAGES} vco_cell stages")

    before = spice.children_cpu()
    nominal = vco.settled_bias(dataclasses.replace(corner, folder=corner.folder / "nominal"))
    total = spice.children_cpu() - before
    print(f"nominal bias from cold, {total:.1f} s CPU")

    frequencies = {}
    for seed in samples.SEEDS:
        before = spice.children_cpu()
        freq, devices = seed_frequency(corner, seed, end, nominal)
        cpu = spice.children_cpu() - before
        total += cpu
        frequencies[seed] = freq
        print(f"seed {seed}: {devices} devices, {freq / 1e9:.4f} GHz, {cpu:.1f} s CPU")

    seed, value = worst(frequencies, end.pick)
    print(f"worst seed {seed}: {value / 1e9:.4f} GHz against {end.limit}; seeds span "
          f"{min(frequencies.values()) / 1e9:.4f} to {max(frequencies.values()) / 1e9:.4f} GHz; "
          f"{total:.0f} s CPU for the nominal bias and {len(frequencies)} seeds")
    print(f"{end.figure} = {value / 1e9:.4f}")
    print(f"cpu_s = {total:.0f}")


if __name__ == "__main__":
    try:
        with spice.timed("range_mismatch"):
            main()
    except (spice.SimulationError, measure.MeasurementError, mismatch.MismatchError) as error:
        print(f"range_mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
