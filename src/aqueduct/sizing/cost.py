import resource
from contextlib import contextmanager

from .. import spice

# the sizer's allowance for the whole tree, mirror array included
MOST_DECKS = 1200


def cpu_seconds() -> float:
    """CPU time of this process and of every ngspice run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Ledger:
    """ngspice decks and CPU seconds of each sizer stage, counted where every run starts."""

    def __init__(self):
        self.stages: dict[str, dict[str, float]] = {}

    @contextmanager
    def stage(self, name: str):
        decks, cpu = spice.decks_run(), cpu_seconds()
        try:
            yield
        except Exception as error:
            error.add_note(f"in the sizer's {name} stage, after {spice.decks_run() - decks} decks")
            raise
        finally:
            entry = self.stages.setdefault(name, {"decks": 0, "cpu_s": 0.0})
            entry["decks"] += spice.decks_run() - decks
            entry["cpu_s"] = round(entry["cpu_s"] + cpu_seconds() - cpu, 1)

    @property
    def decks(self) -> int:
        return int(sum(entry["decks"] for entry in self.stages.values()))

    def record(self) -> dict:
        return {
            "stages": {name: dict(entry) for name, entry in self.stages.items()},
            "decks": self.decks,
            "cpu_s": round(sum(entry["cpu_s"] for entry in self.stages.values()), 1),
            "most_decks": MOST_DECKS,
        }
