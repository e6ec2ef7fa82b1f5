"""TEAL model."""
