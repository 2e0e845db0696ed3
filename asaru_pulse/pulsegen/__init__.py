from pathlib import Path

DECKS = Path(__file__).resolve().parent / "decks"
