"""riosize: sizes two-stage Miller and folded-cascode op-amps on SKY130 1.8 V devices."""

__version__ = "0.1.0"
