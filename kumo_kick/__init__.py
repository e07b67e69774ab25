"""Sizing tool for the cold-start chain of harvester-powered sensor nodes."""

__version__ = "0.1.0"
