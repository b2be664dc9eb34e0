"""abode: characterise, size, draw and measure the delay-cell array."""

__version__ = "0.1.0"
