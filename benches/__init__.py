"""Bench decks and the scripts that read their output."""
