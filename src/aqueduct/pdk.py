import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import spice

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")
PFET_MIN_L = 0.35

MODEL_PREFIX = "sky130_fd_pr__"
RES_BODY_CONSTANT = "sw_mm_sky130_fd_pr__res_xhigh_po"
RES_HEAD_CONSTANT = "sw_mm_sky130_fd_pr__res_generic_po_head"
COMBINED = Path("libs.tech", "combined")

RESISTORS = ("res_xhigh_po", "res_generic_nd")
SHEET_PARAMETERS = {"res_xhigh_po": "sw_sky130_fd_pr__res_xhigh_po_rs", "res_generic_nd": "sw_rdn"}
BODY_CARDS = {"res_xhigh_po": "resbody", "res_generic_nd": "rndiff"}
CORNERS = ("nom", "high", "low")
RESISTOR_MODELS = Path("continuous", "models_resistors.spice")
FIXED_WIDTH_MODELS = Path("rescap", "sky130_fd_pr__model__res.model.spice")
PROBE_CURRENT = 1e-6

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


def spice_statements(text: str) -> list[str]:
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


def _assigned(statements: list[str], name: str) -> list[str]:
    texts = []
    for statement in statements:
        if not re.match(r"\.param\b", statement, re.I):
            continue
        for assignment in re.split(r"\s(?=\w+\s*=)", statement[6:].strip()):
            match = re.fullmatch(r"(\w+)\s*=\s*(.*)", assignment.strip())
            if match and match[1].lower() == name.lower():
                texts.append(match[2].strip())
    return texts


def _constant(statements: list[str], name: str, path: Path) -> float:
    found = set(_assigned(statements, name))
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
    return spice_statements(match[0])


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
        constants = spice_statements(_read(global_path))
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

    def resistors(self) -> "ResistorData":
        return ResistorData.load(self.root)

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


# resistors

SIGNED = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
UNSIGNED = r"(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
CORNER_FORM = re.compile(rf"\{{\s*({SIGNED})\s*\+\s*corner_factor\s*\*\s*({SIGNED})\s*\}}\s*(.*)", re.I)
MONTE_CARLO_TERM = re.compile(r"\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*.+", re.I)


@dataclass(frozen=True)
class Sheet:
    nominal: float
    high: float
    low: float

    @property
    def spread_high(self) -> float:
        return self.high / self.nominal - 1

    @property
    def spread_low(self) -> float:
        return self.low / self.nominal - 1

    def at(self, corner: str) -> float:
        """Sheet resistance at a resistor corner: nom, high or low."""
        values = {"nom": self.nominal, "high": self.high, "low": self.low}
        if corner not in values:
            raise KitError(f"resistor corner {corner!r} is not one of {', '.join(values)}")
        return values[corner]


@dataclass(frozen=True)
class Card:
    model: str
    tc1_base: float
    tc1_per_sheet: float
    tc2: float
    tnom: float

    def tc1(self, sheet: float) -> float:
        return self.tc1_base + self.tc1_per_sheet * sheet


def _library_sections(path: Path) -> dict[str, tuple[float, str]]:
    text = _read(path)
    sections = {}
    for match in re.finditer(r"^\.lib\s+(\w+)\s*$(.*?)^\.endl\b", text, re.M | re.S | re.I):
        name, statements = match[1], spice_statements(match[2])
        corners = set()
        for statement in statements:
            include = re.fullmatch(r"\.include\s+\"?continuous/parameters_res_(\w+)\.spice\"?", statement, re.I)
            if include:
                corners.add(include[1].lower())
        if not corners:
            continue
        if len(corners) > 1 or not corners <= set(CORNERS):
            raise KitError(f"section {name} of {path} includes resistor parameters {sorted(corners)}")
        texts = set(_assigned(statements, "corner_factor"))
        if len(texts) != 1:
            raise KitError(f"section {name} of {path} does not set corner_factor exactly once")
        sections[name] = (_number(texts.pop(), f"corner_factor of section {name}", path), corners.pop())
    if "tt" not in sections:
        raise KitError(f"no tt section with resistor parameters in {path}")
    return sections


def _corner_parameter(path: Path, name: str) -> tuple[float, float]:
    found = set()
    for text in _assigned(spice_statements(_read(path)), name):
        match = CORNER_FORM.fullmatch(text)
        if not match or (match[3] and not MONTE_CARLO_TERM.fullmatch(match[3])):
            raise KitError(f"{name} in {path} is not of the form {{BASE+corner_factor*DELTA}}: {text!r}")
        found.add((_number(match[1], f"base of {name}", path), _number(match[2], f"delta of {name}", path)))
    if not found:
        raise KitError(f"parameter {name} not found in {path}")
    if len(found) > 1:
        raise KitError(f"parameter {name} has several values in {path}: {sorted(found)}")
    return found.pop()


def _sheet(continuous: Path, device: str, factors: dict[str, float]) -> Sheet:
    name = SHEET_PARAMETERS[device]
    values = {}
    for corner in CORNERS:
        path = continuous / f"parameters_res_{corner}.spice"
        base, delta = _corner_parameter(path, name)
        if corner == "nom" and delta != 0:
            raise KitError(f"{name} has a corner delta of {delta} in the nominal file {path}")
        values[corner] = base + factors[corner] * delta
    sheet = Sheet(values["nom"], values["high"], values["low"])
    if not (0 < sheet.low < sheet.nominal < sheet.high):
        raise KitError(f"{name} corners out of order: low {sheet.low}, nominal {sheet.nominal}, high {sheet.high}")
    return sheet


def _top_level(text: str) -> list[str]:
    return spice_statements(re.sub(r"^\.subckt\b.*?^\.ends\b.*?$", "", text, flags=re.M | re.S | re.I))


def _card_number(text: str, what: str, parameters: list[str], path: Path) -> float:
    bare = text[1:-1].strip() if text.startswith("{") and text.endswith("}") else text
    if re.fullmatch(r"[A-Za-z_]\w*", bare):
        texts = set(_assigned(parameters, bare))
        if len(texts) != 1:
            raise KitError(f"{what} refers to {bare}, which is not set exactly once in {path}")
        bare = texts.pop()
    return _number(bare, what, path)


def _card(text: str, device: str, path: Path) -> Card:
    model = BODY_CARDS[device]
    body = _subcircuit(text, device, path)
    used = {s.split()[3].lower() for s in body if s[0] in "rR" and len(s.split()) > 3}
    if model not in used:
        raise KitError(f"{MODEL_PREFIX + device} in {path} does not use model {model}")

    # a card inside the subcircuit hides one of the same name outside it
    parameters = _top_level(text)
    pattern = re.compile(rf"\.model\s+{model}\s+r\s(.*)", re.I)
    cards = set()
    for scope in (body, parameters):
        cards = {match[1] for match in map(pattern.fullmatch, scope) if match}
        if cards:
            break
    if len(cards) != 1:
        raise KitError(f"expected one card {model} for {device} in {path}, found {len(cards)}")
    fields = {}
    for key, value in re.findall(r"(\w+)\s*=\s*(\{[^{}]*\}|\S+)", cards.pop()):
        if fields.setdefault(key.lower(), value) != value:
            raise KitError(f"card {model} in {path} gives {key} twice")

    missing = {"tc1", "tc2"} - fields.keys()
    if missing:
        raise KitError(f"card {model} in {path} lacks {', '.join(sorted(missing))}")
    references = [key for key in ("tnom", "tref") if key in fields]
    if len(references) != 1:
        raise KitError(f"card {model} in {path} must give exactly one of tnom and tref")
    tnom = _card_number(fields[references[0]], f"{references[0]} of {model}", parameters, path)
    tc2 = _card_number(fields["tc2"], f"tc2 of {model}", parameters, path)

    # the xhigh body tc1 is a linear function of its own sheet resistance
    if device == "res_xhigh_po":
        sheet = re.escape(SHEET_PARAMETERS[device])
        match = re.fullmatch(rf"\{{\s*({SIGNED})\s*-\s*({UNSIGNED})\s*\*\s*{sheet}\s*\}}", fields["tc1"], re.I)
        if not match:
            raise KitError(f"tc1 of {model} in {path} is not of the form {{A-B*{SHEET_PARAMETERS[device]}}}")
        tc1_base = _number(match[1], f"tc1 offset of {model}", path)
        tc1_per_sheet = -_number(match[2], f"tc1 slope of {model}", path)
    else:
        tc1_base = _card_number(fields["tc1"], f"tc1 of {model}", parameters, path)
        tc1_per_sheet = 0.0
    return Card(model, tc1_base, tc1_per_sheet, tc2, tnom)


def _fixed_widths(path: Path) -> tuple[float, ...]:
    widths = []
    name = MODEL_PREFIX + "res_xhigh_po"
    for match in re.finditer(rf"^\.subckt\s+{name}_(\d+)p(\d+)\s.*?^\.ends\b", _read(path), re.M | re.S | re.I):
        width = float(f"{match[1]}.{match[2]}")
        given = set()
        for statement in spice_statements(match[0]):
            if statement[0] in "xX" and name in statement.split():
                given.update(re.findall(r"\bw\s*=\s*(\S+)", statement, re.I))
        if {_number(text, f"width of {name}_{match[1]}p{match[2]}", path) for text in given} != {width}:
            raise KitError(f"{name}_{match[1]}p{match[2]} in {path} does not draw a {width} um resistor")
        widths.append(width)
    if not widths:
        raise KitError(f"no fixed-width {name} cells in {path}")
    return tuple(sorted(set(widths)))


@dataclass(frozen=True)
class ResistorData:
    corner_factor: float
    sections: dict[str, str]
    sheets: dict[str, Sheet]
    cards: dict[str, Card]
    xhigh_widths: tuple[float, ...]

    @classmethod
    def load(cls, root: Path | str) -> "ResistorData":
        combined = Path(root) / COMBINED
        sections = _library_sections(combined / "sky130.lib.spice")

        # sheets at a corner use the corner_factor of the sections that include its file
        factors = {}
        for corner in CORNERS:
            values = {factor for factor, included in sections.values() if included == corner}
            if len(values) != 1:
                raise KitError(f"parameters_res_{corner}.spice is included with corner_factor {sorted(values)}")
            factors[corner] = values.pop()

        models_path = combined / RESISTOR_MODELS
        models_text = _read(models_path)
        return cls(
            corner_factor=sections["tt"][0],
            sections={name: corner for name, (_, corner) in sections.items()},
            sheets={device: _sheet(combined / "continuous", device, factors) for device in RESISTORS},
            cards={device: _card(models_text, device, models_path) for device in RESISTORS},
            xhigh_widths=_fixed_widths(combined / FIXED_WIDTH_MODELS),
        )

    def _device(self, device: str) -> None:
        if device not in RESISTORS:
            raise KitError(f"unknown resistor {device!r}, known resistors are {', '.join(RESISTORS)}")

    def sheet_at(self, device: str, section: str) -> float:
        self._device(device)
        if section not in self.sections:
            raise KitError(f"no library section {section!r} with resistor parameters")
        corner = self.sections[section]
        sheet = self.sheets[device]
        return {"nom": sheet.nominal, "high": sheet.high, "low": sheet.low}[corner]

    # ngspice 45 leaves the xhigh body card TC out of its readings and takes
    # rndiff at its own tnom of 27 C, because it ignores tref. This factor
    # applies either card as the kit wrote it.
    def card_tc(self, device: str, temp_c: float, sheet: float | None = None) -> float:
        self._device(device)
        card = self.cards[device]
        if sheet is None:
            sheet = self.sheets[device].nominal
        elif card.tc1_per_sheet == 0:
            raise KitError(f"tc1 of {device} does not depend on sheet resistance")
        if not (math.isfinite(temp_c) and math.isfinite(sheet) and sheet > 0):
            raise KitError(f"{device} card TC asked at {temp_c} C and {sheet} ohm/sq")
        delta = temp_c - card.tnom
        return 1 + card.tc1(sheet) * delta + card.tc2 * delta**2

    def check_size(self, device: str, w: float, l: float) -> tuple[float, float]:
        self._device(device)
        if not (w > 0 and l > 0 and math.isfinite(w * l)):
            raise KitError(f"{device} W {w} um L {l} um is not a resistor size")
        if device != "res_xhigh_po":
            return w, l
        for width in self.xhigh_widths:
            if abs(w - width) <= EDGE_TOLERANCE * width:
                return width, l
        allowed = ", ".join(f"{width:g}" for width in self.xhigh_widths)
        raise KitError(f"res_xhigh_po W {w} um is not one of the fixed widths {allowed} um")


def resistor_ohms(
    kit: Kit,
    device: str,
    sizes: list[tuple[float, float]],
    section: str = "tt",
    temp_c: float = 27.0,
    workdir: Path | None = None,
) -> list[float]:
    data = kit.resistors()
    sizes = [data.check_size(device, w, l) for w, l in sizes]
    if not sizes:
        raise KitError(f"no {device} sizes to measure")
    if section not in data.sections:
        raise KitError(f"no library section {section!r} with resistor parameters in {kit.library}")
    if not math.isfinite(temp_c):
        raise KitError(f"temperature {temp_c} C is not a number")

    # the far end and the substrate sit at 0 V, which takes out the xhigh
    # substrate term, and at 1 uA the xhigh body field stays under 10 mV/um at
    # any length, which keeps its voltage coefficient negligible
    lines = [
        f"* {device} values, {section} {temp_c:g} C",
        *spice.continuous_lines(kit, section),
        f".temp {temp_c:g}",
    ]
    for index, (w, l) in enumerate(sizes):
        lines.append(f"x{index} n{index} 0 0 {MODEL_PREFIX}{device} w={w:.9g} l={l:.9g}")
        lines.append(f"i{index} 0 n{index} {PROBE_CURRENT:g}")
    lines += [".control", "op"]
    names = [f"ohms{index}" for index in range(len(sizes))]
    for index, name in enumerate(names):
        lines.append(f"let {name} = v(n{index})/{PROBE_CURRENT:g}")
        lines.append(f"print {name}")
    lines += [".endc", ".end"]

    figures = spice.run("\n".join(lines), expect=names, workdir=workdir)
    values = []
    for name, (w, l) in zip(names, sizes):
        printed = figures[name]
        if len(printed) != 1 or not (math.isfinite(printed[0]) and printed[0] > 0):
            raise spice.SpiceError(f"{device} W {w} um L {l} um reads {printed} ohm at {section} {temp_c:g} C")
        values.append(printed[0])
    return values


def xhigh_ohms(kit: Kit, w: float, l: float, section: str = "tt", temp_c: float = 27.0) -> float:
    return resistor_ohms(kit, "res_xhigh_po", [(w, l)], section, temp_c)[0]


def generic_nd_ohms(kit: Kit, w: float, l: float, section: str = "tt", temp_c: float = 27.0) -> float:
    return resistor_ohms(kit, "res_generic_nd", [(w, l)], section, temp_c)[0]
