import gzip
import hashlib
import json
import os
from pathlib import Path

from aqueduct import spice

KIT_PLACEHOLDER = "$PDK_ROOT"


class ReplayError(RuntimeError):
    pass


def kit_root() -> str:
    return os.path.realpath(os.environ.get("PDK_ROOT", "/opt/pdk"))


def deck_key(deck: str, root: str) -> str:
    text = deck.replace(root, KIT_PLACEHOLDER)
    text = text if text.endswith("\n") else text + "\n"
    return hashlib.sha256(text.encode()).hexdigest()


class Recorder:
    """Runs every deck for real and keeps its printed figures by the deck's text."""

    def __init__(self):
        self.root = kit_root()
        self.runs: dict[str, dict[str, list[float]]] = {}
        self.order: list[str] = []

    def keep(self, deck: str, figures: dict) -> None:
        key = deck_key(deck, self.root)
        self.runs[key] = figures
        self.order.append(key)

    def install(self) -> None:
        real_many, real_deck = spice.run_many, spice.run_deck

        def run_many(decks, **options):
            results = real_many(decks, **options)
            for deck, result in zip(decks, results):
                self.keep(deck, result.figures)
            return results

        def run_deck(deck, **options):
            result = real_deck(deck, **options)
            self.keep(deck, result.figures)
            return result

        spice.run_many, spice.run_deck = run_many, run_deck

    def save(self, path: Path) -> None:
        with gzip.open(path, "wt") as handle:
            json.dump({"runs": self.runs, "order": self.order}, handle, sort_keys=True)


class Replayer:
    """Answers every deck from a recording; a deck that was never run fails."""

    def __init__(self, path: Path):
        with gzip.open(path, "rt") as handle:
            data = json.load(handle)
        self.runs = data["runs"]
        self.order = data["order"]
        self.root = kit_root()
        self.asked: list[str] = []

    def answer(self, deck: str, folder: Path) -> spice.Run:
        key = deck_key(deck, self.root)
        if key not in self.runs:
            title = deck.splitlines()[0] if deck else ""
            raise ReplayError(f"deck {title!r} ({key[:12]}) was not in the recording")
        self.asked.append(key)
        figures = {name: list(values) for name, values in self.runs[key].items()}
        return spice.Run(Path(folder), figures)

    def install(self, monkeypatch) -> None:
        def run_many(decks, *, folder, raw=False, **_):
            if raw:
                raise ReplayError("a raw file cannot be replayed")
            return [self.answer(deck, Path(folder) / f"run{index:03d}") for index, deck in enumerate(decks)]

        def run_deck(deck, *, workdir=None, raw=False, **_):
            if raw:
                raise ReplayError("a raw file cannot be replayed")
            return self.answer(deck, Path(workdir or "."))

        monkeypatch.setattr(spice, "run_many", run_many)
        monkeypatch.setattr(spice, "run_deck", run_deck)
