import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")
PFET_MIN_L = 0.35

MODEL_PREFIX = "sky130_fd_pr__"
RES_BODY_CONSTANT = "sw_mm_sky130_fd_pr__res_xhigh_po"
RES_HEAD_CONSTANT = "sw_mm_sky130_fd_pr__res_generic_po_head"
COMBINED = Path("libs.tech", "combined")

# a size within this fraction of a bin edge counts as on the edge, so that
# rounding noise in a computed size cannot move it across. A size on lmin or
# wmin is taken and one on lmax or wmax refused, as ngspice 45 does under
# ngbehavior=hsa; with its default behaviour ngspice takes about 0.1 % more
# on each side, so this reader is the stricter of the two.
EDGE_TOLERANCE = 1e-9


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Bin:
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w: float, l: float) -> bool:
        return _within(l, self.lmin, self.lmax) and _within(w, self.wmin, self.wmax)


def _within(value: float, low: float, high: float) -> bool:
    return low * (1 - EDGE_TOLERANCE) <= value < high * (1 - EDGE_TOLERANCE)


def _read(path: Path) -> str:
    if not path.is_file():
        raise KitError(f"missing model file {path}")
    return path.read_text(errors="replace")


def _statements(text: str) -> list[str]:
    statements = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def _number(text: str, what: str, path: Path) -> float:
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"cannot read {what} ({text!r}) in {path}") from None
    if not math.isfinite(value):
        raise KitError(f"{what} is not finite ({text!r}) in {path}")
    return value


def _constant(statements: list[str], name: str, path: Path) -> float:
    found = set()
    for statement in statements:
        if not re.match(r"\.param\b", statement, re.I):
            continue
        for assignment in re.split(r"\s(?=\w+\s*=)", statement[6:].strip()):
            match = re.fullmatch(r"(\w+)\s*=\s*(.*)", assignment.strip())
            if match and match[1].lower() == name.lower():
                found.add(match[2].strip())
    if not found:
        raise KitError(f"constant {name} not found in {path}")
    if len(found) > 1:
        raise KitError(f"constant {name} has several values in {path}: {sorted(found)}")
    value = _number(found.pop(), name, path)
    if value <= 0:
        raise KitError(f"constant {name} is not positive in {path}")
    return value


def _subcircuit(text: str, device: str, path: Path) -> list[str]:
    name = re.escape(MODEL_PREFIX + device)
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"subcircuit {MODEL_PREFIX + device} not found in {path}")
    return _statements(match[0])


def _device_model(statements: list[str], device: str, path: Path) -> str:
    models = {s.split()[5] for s in statements if s[0] in "mM" and len(s.split()) > 5}
    if len(models) != 1:
        raise KitError(f"{device}: expected one transistor model in {path}, found {sorted(models)}")
    return models.pop()


def _mismatch_name(statements: list[str], device: str, path: Path) -> str:
    names = set()
    for statement in statements:
        if not statement.lower().startswith(".model"):
            names.update(re.findall(r"\bsw_mm_vth0_\w+", statement))
    if len(names) != 1:
        raise KitError(f"{device}: expected one sw_mm_vth0 constant in {path}, found {sorted(names)}")
    return names.pop()


def _bins(statements: list[str], device: str, model: str, path: Path) -> tuple[Bin, ...]:
    card = re.compile(rf"\.model\s+{re.escape(model)}\.\w+\s", re.I)
    bins = []
    for statement in statements:
        if not card.match(statement):
            continue
        label = statement.split()[1]
        limits = {}
        for key, text in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", statement, re.I):
            limits.setdefault(key.lower(), text)
        missing = {"lmin", "lmax", "wmin", "wmax"} - limits.keys()
        if missing:
            raise KitError(f"{label} in {path} lacks {', '.join(sorted(missing))}")
        # cards give metres, the library is drawn in um
        um = {key: round(_number(text, f"{key} of {label}", path) * 1e6, 9) for key, text in limits.items()}
        candidate = Bin(um["lmin"], um["lmax"], um["wmin"], um["wmax"])
        if not (0 < candidate.lmin < candidate.lmax and 0 < candidate.wmin < candidate.wmax):
            raise KitError(f"{label} in {path} has empty or negative limits {candidate}")
        bins.append(candidate)
    if not bins:
        raise KitError(f"{device}: no model bins for {model} in {path}")
    return tuple(sorted(bins, key=lambda b: (b.lmin, b.wmin)))


@dataclass(frozen=True)
class Kit:
    root: Path
    mismatch: dict[str, float]
    res_body: float
    res_head: float
    bins: dict[str, tuple[Bin, ...]]

    @classmethod
    def load(cls, pdk_root: Path | str | None = None, pdk: str | None = None) -> "Kit":
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        pdk = pdk or os.environ.get("PDK") or "sky130A"
        if not pdk_root:
            raise KitError("no kit location: PDK_ROOT is not set and no pdk_root was given")
        root = Path(pdk_root) / pdk
        if not root.is_dir():
            raise KitError(f"no kit named {pdk!r} under {pdk_root}")

        combined = root / COMBINED
        if not (combined / "sky130.lib.spice").is_file():
            raise KitError(f"missing model file {combined / 'sky130.lib.spice'}")
        global_path = combined / "continuous" / "models_global.spice"
        fet_path = combined / "continuous" / "models_fet.spice"
        constants = _statements(_read(global_path))
        fet_text = _read(fet_path)

        mismatch, bins = {}, {}
        for device in DEVICES:
            statements = _subcircuit(fet_text, device, fet_path)
            name = _mismatch_name(statements, device, fet_path)
            mismatch[device] = _constant(constants, name, global_path)
            model = _device_model(statements, device, fet_path)
            bins[device] = _bins(statements, device, model, fet_path)

        return cls(
            root=root,
            mismatch=mismatch,
            res_body=_constant(constants, RES_BODY_CONSTANT, global_path),
            res_head=_constant(constants, RES_HEAD_CONSTANT, global_path),
            bins=bins,
        )

    @property
    def library(self) -> Path:
        return self.root / COMBINED / "sky130.lib.spice"

    def _device_bins(self, device: str) -> tuple[Bin, ...]:
        if device not in self.bins:
            raise KitError(f"unknown device {device!r}, known devices are {', '.join(DEVICES)}")
        return self.bins[device]

    def bin_for(self, device: str, w: float, l: float) -> Bin:
        for candidate in self._device_bins(device):
            if candidate.holds(w, l):
                return candidate
        raise KitError(f"{device} W {w} um L {l} um is outside every model bin")

    def check_size(self, device: str, w: float, l: float) -> None:
        self.bin_for(device, w, l)
        if device == "pfet_01v8_lvt" and not l >= PFET_MIN_L * (1 - EDGE_TOLERANCE):
            raise KitError(f"pfet_01v8_lvt L {l} um is under the project minimum of {PFET_MIN_L} um")

    def pelgrom_sigma_v(self, device: str, w: float, l: float) -> float:
        self._device_bins(device)
        if not (w > 0 and l > 0 and math.isfinite(w * l)):
            raise KitError(f"{device} W {w} um L {l} um is not a device size")
        return self.mismatch[device] / math.sqrt(w * l)
