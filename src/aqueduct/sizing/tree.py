from pathlib import Path

from .. import tables
from ..blocks import BiasTree, MirrorArray
from ..pdk import Kit, ResistorData
from .common import NMOS, PMOS, PROCESSES, RESISTOR_SECTIONS, SPEC_TEMPS, TEMPS, TRIM, VDD_HIGH, VDD_LOW, WINDOW_UA, XHIGH
from .area import estimated_area
from .bypass import SpiceBenches, size_bypass
from .common import SizingError, check_bins, core_devices
from .current import choose_loop
from .draft import DROP_KNOBS, Draft
from .cost import Ledger
from .headroom import SETTINGS, Settings, size_headroom
from .matching import SIGMA_TARGET_PCT, Budget, resistor_sigma_pct, sigma_bound_pct
from .output_unit import size_mirror_array
from .resistor import choose_trim, size_resistance
from .runner import Case, Corner, TreeRunner
from .startup import size_startup

WINDOW_SECTIONS = ("tt",) + PROCESSES + RESISTOR_SECTIONS


def window_runs(runner: TreeRunner, tree: BiasTree, data: ResistorData) -> dict:
    """Every process and resistor corner, three temperatures, both supplies, with both resistor TCs."""
    jobs = []
    for section in WINDOW_SECTIONS:
        for temp in SPEC_TEMPS:
            card = data.card_tc(XHIGH, temp)
            cases = [Case(f"w{mode}{index}", tree, vdd, res_scale=card if mode == "k" else 1.0)
                     for mode in ("s", "k") for index, vdd in enumerate((VDD_LOW, VDD_HIGH))]
            jobs.append((Corner(section, temp), cases))
    found = runner.run(jobs)
    summary = {}
    for mode, label in (("s", "sim"), ("k", "card")):
        currents = {}
        for corner, by_case in found.items():
            for tag, values in by_case.items():
                if tag[1] == mode:
                    currents.setdefault(corner.temp, []).extend(values["iout_ua"])
        least = {str(temp): min(values) for temp, values in currents.items()}
        greatest = {str(temp): max(values) for temp, values in currents.items()}
        every = [value for values in currents.values() for value in values]
        summary[label] = {
            "least_ua": least,
            "greatest_ua": greatest,
            "spread": max(every) / min(every),
            "inside_window": min(every) >= WINDOW_UA[0] and max(every) <= WINDOW_UA[1],
        }
    summary["corners"] = [corner.label for corner in found]
    return summary


def size_bias_tree(
    kit: Kit,
    table_folder: Path | str,
    array: MirrorArray | None = None,
    jobs: int | None = None,
    log=print,
    settings: Settings = SETTINGS,
    ledger: Ledger | None = None,
) -> BiasTree:
    """Size the block stage by stage; the mirror array's unit comes first, because its sigma sets K's share.

    The ledger counts each stage's decks and CPU seconds; a mirror array
    sized by the caller brings its own stage in the caller's ledger. The
    bypass stage adds the drawn core's wiring from the folder's wiring.json.
    """
    # imported here, because the wiring study imports the sizer
    from ..analysis.wiring_table import load_table

    ledger = ledger or Ledger()
    with ledger.stage("tables"):
        device_tables = tables.load_all(table_folder)
        wiring = load_table(Path(table_folder) / "wiring.json")
        data = kit.resistors()
    runner = TreeRunner(kit, jobs)

    if array is None:
        with ledger.stage("mirror_array"):
            array = size_mirror_array(kit)
        log(f"mirror array unit {array.segment.w:g}/{array.segment.l:g} x {array.segments}")
    with ledger.stage("loop"):
        trim = choose_trim(data, log)
        loop = choose_loop(kit, device_tables, array, log)
    with ledger.stage("startup"):
        startup = size_startup(kit, runner, loop)
    with ledger.stage("resistor_lines"):
        draft = Draft.measure(kit, loop, trim.fraction, array)
        core = draft.core(startup)
        check_bins(kit, core_devices(core))

    with ledger.stage("resistance"):
        resistance = size_resistance(runner, draft, core, log)
    budget = Budget(
        current=loop.current, nmos_table=loop.nmos_table, pmos_table=loop.pmos_table,
        a_n=kit.mismatch[NMOS], a_p=kit.mismatch[PMOS],
        resistor_pct=resistor_sigma_pct(kit, resistance.core, draft.lines["segment"], resistance.ohms),
        unit_pct=loop.unit_pct,
    )
    with ledger.stage("headroom"):
        headroom = size_headroom(kit, runner, draft, resistance.core, budget, settings, log)
    tree, core = headroom.tree, headroom.core

    with ledger.stage("window"):
        window = window_runs(runner, tree, data)
    extremes_sim = {temp: (window["sim"]["least_ua"][str(temp)], window["sim"]["greatest_ua"][str(temp)]) for temp in TEMPS}
    extremes_card = {temp: (window["card"]["least_ua"][str(temp)], window["card"]["greatest_ua"][str(temp)]) for temp in TEMPS}
    bound_sim, bound_sim_temp = sigma_bound_pct(extremes_sim)
    bound_card, bound_card_temp = sigma_bound_pct(extremes_card)
    bound = min(bound_sim, bound_card)
    if headroom.sigma_pct > bound:
        raise SizingError(f"common-current sigma {headroom.sigma_pct:.2f} % exceeds the window's bound {bound:.2f} %")

    bench_runner = SpiceBenches(kit, runner.jobs, wiring.capacitors())
    log(f"bypass: the wiring of {wiring.path}, {len(wiring.couplings)} couplings from commit {wiring.commit}")
    with ledger.stage("bypass"):
        bypass = size_bypass(bench_runner, tree, log)
    tree, core = bypass.tree, bypass.tree.core
    area = estimated_area(tree)
    log(f"estimated area {area['total_um2']:.0f} um2")

    core.predicted = {
        "trim_fraction": trim.fraction,
        "model_spread_card_by_x": {f"{key:.2f}": value for key, value in trim.card_spreads.items()},
        "model_spread_sim": trim.sim_spread,
        **loop.record,
        "startup": {**startup.record, **headroom.sense},
        "resistance_ohm": resistance.ohms,
        "segment_cap": resistance.segment_cap,
        "headroom_search": {"rounds": headroom.searches, **headroom.record},
        "common_sigma": {
            "sigma_pct": headroom.sigma_pct,
            "corner": headroom.sigma_corner,
            "parts_pct": headroom.sigma_parts,
            "target_pct": SIGMA_TARGET_PCT,
            "not_modelled": {"trim": f"{TRIM} carries {trim.fraction:g} of R and has no mismatch model in the kit"},
            "bound_pct": bound,
            "bound_sim_pct": bound_sim, "bound_sim_temp": bound_sim_temp,
            "bound_card_pct": bound_card, "bound_card_temp": bound_card_temp,
        },
        "bias_drops_v": {knob: headroom.knobs[knob] for knob in DROP_KNOBS},
        "headroom": headroom.judgement,
        "window": window,
        "bypass": bypass.record | {"wiring_table": wiring.summary()},
        "area": area,
        "cost": ledger.record(),
        "core_current_ua": loop.current_ua,
    }
    tree.core = core
    tree.predicted = {
        "core_current_ua": loop.current_ua,
        "spread_sim": window["sim"]["spread"],
        "spread_card": window["card"]["spread"],
        "common_sigma_pct": headroom.sigma_pct,
        "common_sigma_bound_pct": bound,
        "least_margin_v": headroom.judgement["least_margin_v"],
        "sens_1mhz_pct_per_v": bypass.record["sens_1mhz_pct_per_v"]["value"],
        "area_um2": area["total_um2"],
        "decks": ledger.decks,
    }
    log(f"sizer: {ledger.decks} decks, " + ", ".join(f"{name} {entry['decks']}" for name, entry in ledger.stages.items()))
    return tree
