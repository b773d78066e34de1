"""Bench support for the CICLA decks."""
