"""Figures of the safestartref benches, computed from the tables that the decks write."""
