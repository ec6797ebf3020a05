import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import spice
from ..netlist import sensitivity_view
from ..pdk import Kit
from .circuit import Circuit, Device, inventory

NOMINAL_SECTION = "tt"
# gate and delvto steps of the scale deck, both taken both ways
STEP_V = 1e-3
# a segment under this current is a dummy and has no share
IDLE_A = 1e-15
XHIGH = "res_xhigh_po"
# resistors the kit gives no mismatch, reported with a sensitivity and no share
UNMODELLED = ("res_generic_nd",)
# every node of a block on 1.32 V or less stays inside these
PLAUSIBLE_V = (-0.3, 1.6)
# ngspice 45 perturbs W and L of every BSIM4 device during .sens, prints these
# for them and still exits with code 0
SENS_NOISE = (
    "Effective channel length <= 0",
    "Effective channel length for C-V <= 0",
    "Effective channel width <= 0",
    "Effective channel width for C-V <= 0",
    "Effective channel width for S/D junctions <= 0",
)


class BreakdownError(RuntimeError):
    pass


def implausible(voltages: dict[str, float]) -> list[str]:
    """Nets outside the rails by more than a junction could hold.

    The res_xhigh_po body's voltage-dependent value lets ngspice settle a bias
    branch with a node at kilovolts, so every operating point is checked.
    """
    low, high = PLAUSIBLE_V
    return [f"{net} at {volts:.4g} V" for net, volts in voltages.items() if not low <= volts <= high]


@dataclass
class Breakdown:
    """Each device's share of every output's current error.

    `gain[i, k]` is output i's current change per unit of device k's
    variable: its delvto in volts for a transistor, its relative value for a
    resistor segment. `sigma[k]` is that variable's sigma, NaN where the kit
    models none (res_generic_nd).
    """

    circuit: str
    temp: float
    outputs: tuple[str, ...]
    currents: np.ndarray
    devices: list[Device]
    sensitivity: np.ndarray
    scale: np.ndarray
    gain: np.ndarray
    sigma: np.ndarray
    operating: dict = field(default_factory=dict)

    @property
    def modelled(self) -> np.ndarray:
        return ~np.isnan(self.sigma)

    def relative(self) -> np.ndarray:
        """Signed share of each device in each output, in percent of that output; NaN where not modelled."""
        return 100.0 * self.gain * self.sigma[None, :] / self.currents[:, None]

    def per_unit(self) -> np.ndarray:
        """Percent of each output per unit of each device's variable."""
        return 100.0 * self.gain / self.currents[:, None]

    def total_pct(self) -> np.ndarray:
        parts = np.nan_to_num(self.relative())
        return np.sqrt((parts ** 2).sum(axis=1))

    def common_parts(self) -> np.ndarray:
        return np.nan_to_num(self.relative()).mean(axis=0)

    def common_pct(self) -> float:
        return float(np.sqrt((self.common_parts() ** 2).sum()))

    def branch_parts(self) -> np.ndarray:
        return np.nan_to_num(self.relative()) - self.common_parts()[None, :]

    def branch_pct(self) -> np.ndarray:
        return np.sqrt((self.branch_parts() ** 2).sum(axis=1))

    def pair_pct(self, first: int = 0, second: int = 1) -> float:
        """Sigma of 100 (I_first - I_second) / mean of the two, the match bench's figure."""
        parts = np.nan_to_num(self.relative())
        return float(np.sqrt(((parts[first] - parts[second]) ** 2).sum()))

    def predict(self, draws: np.ndarray) -> np.ndarray:
        """Linear prediction of every output's current change for draws[sample, device]."""
        draws = np.asarray(draws, dtype=float)
        if draws.ndim != 2 or draws.shape[1] != len(self.devices):
            raise BreakdownError(f"draws must be samples by {len(self.devices)} devices")
        return draws @ self.gain.T


def device_sigma(kit: Kit, device: Device, operating: dict) -> float:
    """The sigma of a device's own variable; NaN where the kit models none."""
    if not device.is_resistor:
        return kit.pelgrom_sigma_v(device.kind, device.w, device.l)
    if device.kind in UNMODELLED:
        return math.nan
    if device.kind != XHIGH:
        raise BreakdownError(f"{device.path} is a {device.kind}, which the breakdown has no mismatch model for")
    body = kit.res_body / math.sqrt(device.w * device.l)
    head = kit.res_head / math.sqrt(device.w)
    parts = operating["segment_parts"][device.path]
    total = sum(parts)
    if total == 0.0:
        return 0.0
    return math.sqrt((parts[1] * body) ** 2 + (parts[0] * head) ** 2 + (parts[2] * head) ** 2) / total


# decks

def header(kit: Kit, section: str, temp: float) -> list[str]:
    return [*spice.continuous_lines(kit, section), f".temp {temp:g}"]


def _view_lines(circuit: Circuit) -> tuple[str, list[str]]:
    top = "\n".join(circuit.copy(""))
    return sensitivity_view(circuit.cells), sensitivity_view(top).splitlines()


def operating_deck(kit: Kit, circuit: Circuit, devices: list[Device], temp: float) -> str:
    cells, top = _view_lines(circuit)
    lines = [f"* {circuit.name} operating point for the mismatch breakdown", *header(kit, NOMINAL_SECTION, temp),
             cells, *circuit.shared, *top, ".control", "op"]
    for index, device in enumerate(devices):
        if device.is_resistor:
            continue
        for quantity in ("id", "gm", "delvto"):
            lines.append(f"let d{index}_{quantity} = {device.parameter(quantity)}")
    lines += [f"write {spice.RAW_NAME}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_names(circuit: Circuit, devices: list[Device]) -> list[str]:
    names = [f"i({circuit.probe('', output)})" for output in circuit.outputs]
    for index, device in enumerate(devices):
        if device.is_resistor:
            names.append(f"i({device.source})")
            nets = list(device.nets[:2])
            if device.kind == XHIGH:
                nets += [device.inner_net("t1"), device.inner_net("t2")]
        else:
            names += [f"d{index}_{quantity}" for quantity in ("id", "gm", "delvto")]
            nets = list(device.nets)
        names += [f"v({net})" for net in nets if net != "0"]
    return list(dict.fromkeys(names))


def read_value(raw, name: str) -> float:
    """One vector of an operating point's raw file."""
    try:
        value = float(raw.get_trace(name).get_wave()[0])
    except Exception:
        raise BreakdownError(f"{name} is not in the operating point") from None
    if not math.isfinite(value):
        raise BreakdownError(f"{name} is {value}")
    return value


def read_voltage(raw, net: str) -> float:
    return 0.0 if net == "0" else read_value(raw, f"v({net})")


def read_operating(raw, circuit: Circuit, devices: list[Device]) -> dict:
    currents = [read_value(raw, f"i({circuit.probe('', output)})") for output in circuit.outputs]
    transistors, segments, parts = {}, {}, {}
    for index, device in enumerate(devices):
        if not device.is_resistor:
            # BSIM4 reports a pfet's vgs, vds and vbs with the type's sign
            # folded in, so the terminal voltages come from the nets
            drain, gate, source, bulk = (read_voltage(raw, net) for net in device.nets)
            values = {quantity: read_value(raw, f"d{index}_{quantity}") for quantity in ("id", "gm", "delvto")}
            values.update(vgs=gate - source, vds=drain - source, vbs=bulk - source)
            transistors[device.path] = values
            continue
        current = read_value(raw, f"i({device.source})")
        top, bottom = (read_voltage(raw, net) for net in device.nets[:2])
        segments[device.path] = {"current": current, "ohms": (top - bottom) / current if abs(current) > IDLE_A else 0.0}
        if device.kind == XHIGH:
            if abs(current) > IDLE_A:
                inner = [read_voltage(raw, device.inner_net(net)) for net in ("t1", "t2")]
                parts[device.path] = ((top - inner[0]) / current, (inner[0] - inner[1]) / current,
                                      (inner[1] - bottom) / current)
            else:
                parts[device.path] = (0.0, 0.0, 0.0)
    nets = {net: read_voltage(raw, net) for device in devices for net in device.nets if net != "0"}
    wrong = implausible(nets)
    if wrong:
        raise BreakdownError(f"the nominal operating point is not physical: {', '.join(wrong[:4])}")
    return {"currents": currents, "transistors": transistors, "segments": segments, "segment_parts": parts,
            "nets": nets}


def scale_deck(kit: Kit, devices: list[Device], operating: dict, temp: float) -> tuple[str, list[int]]:
    """Each transistor alone at its own bias, its gate and its delvto stepped both ways."""
    lines = ["* dVGS/d(delvto) of every transistor at its bias", *header(kit, NOMINAL_SECTION, temp)]
    indices = [index for index, device in enumerate(devices) if not device.is_resistor]
    for index in indices:
        device = devices[index]
        bias = operating["transistors"][device.path]
        lines += [
            f"Xf{index} d{index} g{index} 0 b{index} sky130_fd_pr__{device.kind} w={device.w:g} l={device.l:g}",
            f"Vg{index} g{index} 0 {bias['vgs']:.12g}",
            f"Vd{index} d{index} 0 {bias['vds']:.12g}",
            f"Vb{index} b{index} 0 {bias['vbs']:.12g}",
        ]
    lines += [".control"]

    def measure(step: str) -> None:
        lines.append("op")
        for index in indices:
            lines.append(f"let {step}{index} = i(vd{index})")
            lines.append(f"print {step}{index}")

    for step, sign in (("gu", 1), ("gd", -1)):
        for index in indices:
            vgs = operating["transistors"][devices[index].path]["vgs"]
            lines.append(f"alter vg{index} dc = {vgs + sign * STEP_V:.12g}")
        measure(step)
    for index in indices:
        lines.append(f"alter vg{index} dc = {operating['transistors'][devices[index].path]['vgs']:.12g}")
    for step, sign in (("tu", 1), ("td", -1)):
        for index in indices:
            nominal = operating["transistors"][devices[index].path]["delvto"]
            lines.append(f"alter @m.xf{index}.msky130_fd_pr__{devices[index].kind}[delvto] = "
                         f"{nominal + sign * STEP_V:.12g}")
        measure(step)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", indices


def read_scales(figures: dict, indices: list[int]) -> dict[int, float]:
    scales = {}
    for index in indices:
        try:
            gate = figures[f"gu{index}"][0] - figures[f"gd{index}"][0]
            threshold = figures[f"tu{index}"][0] - figures[f"td{index}"][0]
        except KeyError as missing:
            raise BreakdownError(f"scale deck printed no {missing}") from None
        # an injector held off carries only gmin current, which no step moves
        if gate == 0.0 and threshold == 0.0:
            scales[index] = math.nan
            continue
        if gate == 0.0:
            raise BreakdownError(f"transistor {index} responds to delvto but not to its gate")
        # delvto raises the threshold, so its current moves against the gate's
        scales[index] = -threshold / gate
    return scales


def sens_deck(kit: Kit, circuit: Circuit, output: str, temp: float) -> str:
    cells, top = _view_lines(circuit)
    return "\n".join([f"* {circuit.name} sensitivities of {output}", *header(kit, NOMINAL_SECTION, temp),
                      cells, *circuit.shared, *top, f".sens i({circuit.probe('', output)})", ".end"]) + "\n"


def read_sensitivities(raw, devices: list[Device]) -> np.ndarray:
    names = {name.lower(): name for name in raw.get_trace_names()}
    values = []
    for device in devices:
        key = f"v({device.source})"
        if key not in names:
            raise BreakdownError(f".sens gave nothing for the inserted source {device.source}")
        value = float(raw.get_trace(names[key]).get_wave()[0])
        if not math.isfinite(value):
            raise BreakdownError(f".sens gave {value} for the inserted source {device.source}")
        values.append(value)
    return np.array(values)


# breakdown

def run_breakdown(kit: Kit, circuit: Circuit, *, temp: float = 27.0, folder: Path, jobs: int = 1) -> Breakdown:
    devices = inventory(circuit.cells, circuit.copy(""))
    folder = Path(folder)

    point = spice.run_deck(operating_deck(kit, circuit, devices, temp), workdir=folder / "operating", raw=True,
                           raw_expect=operating_names(circuit, devices))
    operating = read_operating(point.raw, circuit, devices)

    scale_text, indices = scale_deck(kit, devices, operating, temp)
    sens_texts = [sens_deck(kit, circuit, output, temp) for output in circuit.outputs]
    expected = [f"v({device.source})" for device in devices]
    sens_runs = spice.run_many(sens_texts, folder=folder / "sens", jobs=jobs, allow=SENS_NOISE, raw=True,
                               raw_expect=expected)
    scale_run = spice.run_deck(scale_text, workdir=folder / "scale")
    scales = read_scales(scale_run.figures, indices)

    sensitivity = np.vstack([read_sensitivities(run.raw, devices) for run in sens_runs])
    scale = np.zeros(len(devices))
    for index, device in enumerate(devices):
        if device.is_resistor:
            segment = operating["segments"][device.path]
            scale[index] = segment["current"] * segment["ohms"]
        else:
            scale[index] = scales[index]
    # a delvto step acts as a gate step of -scale; a relative step x of a
    # segment as a series source of I R x
    sign = np.array([1.0 if device.is_resistor else -1.0 for device in devices])
    off = np.isnan(scale)
    gain = sensitivity * (sign * np.where(off, 0.0, scale))[None, :]
    sigma = np.array([device_sigma(kit, device, operating) for device in devices])
    return Breakdown(circuit.name, temp, tuple(circuit.outputs), np.array(operating["currents"]), devices,
                     sensitivity, scale, gain, sigma, operating)
