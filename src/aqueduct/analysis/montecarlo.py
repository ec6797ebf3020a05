from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from ..netlist import sensitivity_view
from ..pdk import Kit
from .breakdown import IDLE_A, Breakdown, header, implausible, read_value, read_voltage
from .circuit import Circuit, Device, inventory

MISMATCH_SECTION = "tt_mm"
SEED_LIMIT = 1_000_000
CHUNK_LIMIT = 1000


class MonteCarloError(RuntimeError):
    pass


def chunk_seed(seed: int, index: int) -> int:
    """The chunk's own seed, written as .option seed, since rndseed does not fix the kit's draws."""
    if not 0 <= seed < SEED_LIMIT:
        raise MonteCarloError(f"seed {seed} is outside 0 to {SEED_LIMIT - 1}")
    if not 0 <= index < CHUNK_LIMIT:
        raise MonteCarloError(f"chunk {index} is outside 0 to {CHUNK_LIMIT - 1}")
    return seed * CHUNK_LIMIT + index + 1


def chunk_sizes(samples: int, chunk: int) -> list[int]:
    if samples < 1 or chunk < 1:
        raise MonteCarloError(f"{samples} samples in chunks of {chunk} is no run")
    sizes = [chunk] * (samples // chunk)
    if samples % chunk:
        sizes.append(samples % chunk)
    return sizes


@dataclass
class Chunk:
    deck: str
    tags: list[str]
    devices: list[list[Device]]
    expected: list[str]


def _tag(copy: int) -> str:
    return f"c{copy}_"


def _nets(devices: list[Device]) -> list[str]:
    return list(dict.fromkeys(net for device in devices for net in device.nets if net != "0"))


def _readback_names(circuit: Circuit, tag: str, copy: int, devices: list[Device], readback: bool) -> list[str]:
    names = [f"i({circuit.probe(tag, output)})" for output in circuit.outputs]
    names += [f"v({net})" for net in _nets(devices)]
    if readback:
        for index, device in enumerate(devices):
            names.append(f"i({device.source})" if device.is_resistor else f"c{copy}_d{index}")
    return names


def nodesets(nominal: Breakdown, devices: list[Device]) -> list[str]:
    """The nominal operating point as node sets for one copy, its nets matched device by device."""
    sets = {}
    for reference, device in zip(nominal.devices, devices):
        for net, own in zip(reference.nets, device.nets):
            if net != "0":
                sets[own] = nominal.operating["nets"][net]
    return [f".nodeset v({net})={volts:.6g}" for net, volts in sets.items()]


def chunk_deck(kit: Kit, circuit: Circuit, *, copies: int, seed: int, temp: float,
               readback: bool = True, guide: Breakdown | None = None) -> Chunk:
    """One deck of copies; `guide` writes its operating point as node sets for every copy."""
    tags = [_tag(copy) for copy in range(copies)]
    lines = [f"* {circuit.name} mismatch chunk of {copies}", *header(kit, MISMATCH_SECTION, temp),
             f".option seed={seed}", sensitivity_view(circuit.cells), *circuit.shared]
    devices, expected = [], []
    for copy, tag in enumerate(tags):
        top = circuit.copy(tag)
        lines += sensitivity_view("\n".join(top)).splitlines()
        found = inventory(circuit.cells, top)
        devices.append(found)
        expected += _readback_names(circuit, tag, copy, found, readback)
        if guide is not None:
            lines += nodesets(guide, found)
    lines += [".control", "op"]
    if readback:
        for copy, found in enumerate(devices):
            for index, device in enumerate(found):
                if not device.is_resistor:
                    lines.append(f"let c{copy}_d{index} = {device.parameter('delvto')}")
    lines += [f"write {spice.RAW_NAME}", ".endc", ".end"]
    return Chunk("\n".join(lines) + "\n", tags, devices, expected)


@dataclass
class MonteCarlo:
    """Samples of every output current; with readback, each sample's draws as the breakdown counts them."""

    circuit: str
    temp: float
    seed: int
    outputs: tuple[str, ...]
    currents: np.ndarray
    draws: np.ndarray | None
    seeds: list[int]
    chunk: int
    guided: list[int]

    @property
    def samples(self) -> int:
        return self.currents.shape[0]


def false_copies(raw, chunk: Chunk) -> list[str]:
    found = []
    for copy, tag in enumerate(chunk.tags):
        wrong = implausible({net: read_voltage(raw, net) for net in _nets(chunk.devices[copy])})
        if wrong:
            found.append(f"copy {tag.rstrip('_')}: {', '.join(wrong[:3])}")
    return found


def read_chunk(raw, circuit: Circuit, chunk: Chunk, nominal: Breakdown | None) -> tuple[np.ndarray, np.ndarray | None]:
    currents, draws = [], []
    for copy, tag in enumerate(chunk.tags):
        currents.append([read_value(raw, f"i({circuit.probe(tag, output)})") for output in circuit.outputs])
        if nominal is None:
            continue
        row = []
        for index, device in enumerate(chunk.devices[copy]):
            reference = nominal.devices[index]
            if not device.is_resistor:
                row.append(read_value(raw, f"c{copy}_d{index}") - nominal.operating["transistors"][reference.path]["delvto"])
                continue
            segment = nominal.operating["segments"][reference.path]
            current = read_value(raw, f"i({device.source})")
            if abs(current) <= IDLE_A or segment["ohms"] == 0.0:
                row.append(0.0)
                continue
            top, bottom = (read_voltage(raw, net) for net in device.nets[:2])
            row.append((top - bottom) / current / segment["ohms"] - 1.0)
        draws.append(row)
    return np.array(currents), (np.array(draws) if nominal is not None else None)


def run_monte_carlo(kit: Kit, circuit: Circuit, *, samples: int, seed: int, temp: float, folder: Path,
                    chunk: int, jobs: int = 1, nominal: Breakdown | None = None) -> MonteCarlo:
    """Samples in chunks of copies, one deck, one seed and one operating point a chunk.

    With a nominal breakdown at the same temperature, each sample's delvto of
    every transistor and value of every resistor segment are read back as
    draws in the breakdown's units.
    """
    if nominal is not None and nominal.temp != temp:
        raise MonteCarloError(f"the breakdown is at {nominal.temp:g} C, the samples at {temp:g} C")
    sizes = chunk_sizes(samples, chunk)
    seeds = [chunk_seed(seed, index) for index in range(len(sizes))]
    chunks = [chunk_deck(kit, circuit, copies=size, seed=chunk_seed_value, temp=temp, readback=nominal is not None)
              for size, chunk_seed_value in zip(sizes, seeds)]
    runs = spice.run_many([item.deck for item in chunks], folder=Path(folder), jobs=jobs, raw=True,
                          raw_expect_each=[item.expected for item in chunks])

    # a chunk with a copy at a false operating point runs once more from the
    # nominal point; node sets move no draw, which is made as the deck is read
    guided = [index for index, (item, run) in enumerate(zip(chunks, runs)) if false_copies(run.raw, item)]
    if guided:
        if nominal is None:
            raise MonteCarloError(f"chunks {guided} hold false operating points and no nominal point guides them")
        again = [chunk_deck(kit, circuit, copies=sizes[index], seed=seeds[index], temp=temp, guide=nominal)
                 for index in guided]
        reruns = spice.run_many([item.deck for item in again], folder=Path(folder) / "guided", jobs=jobs, raw=True,
                                raw_expect_each=[item.expected for item in again])
        for index, item, run in zip(guided, again, reruns):
            still = false_copies(run.raw, item)
            if still:
                raise MonteCarloError(f"chunk {index} stays at a false operating point: {'; '.join(still)}")
            chunks[index], runs[index] = item, run

    currents, draws = [], []
    for item, run in zip(chunks, runs):
        chunk_currents, chunk_draws = read_chunk(run.raw, circuit, item, nominal)
        currents.append(chunk_currents)
        if chunk_draws is not None:
            draws.append(chunk_draws)
    return MonteCarlo(circuit.name, temp, seed, tuple(circuit.outputs), np.vstack(currents),
                      np.vstack(draws) if draws else None, seeds, chunk, guided)
