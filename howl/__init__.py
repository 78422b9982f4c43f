"""HOWL: radiation-hardened SRAM cells, arrays and sense amplifiers on open PDKs."""

__version__ = "0.1.0"
