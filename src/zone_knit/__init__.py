"""zone-knit: SKY130 standard cells from transistor netlists."""

__version__ = "0.1.0"
