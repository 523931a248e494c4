"""Layout of the readout channel"""

from .cells import DEVICES, PORTS, RECIPES, build, channel, write_all
from .primitives import LayoutError, new_layout

__all__ = ["DEVICES", "PORTS", "RECIPES", "LayoutError", "build", "channel", "new_layout", "write_all"]
