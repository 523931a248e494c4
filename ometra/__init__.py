"""Ometra: sizing, drawing and tiling of a hybrid-pixel readout channel on IHP SG13G2."""

__version__ = "0.1.0"
