# Layout primitives

from .guard_ring import guard_ring
from .matched import current_mirror, diff_pair, matched_group, spread
from .mos_row import Finger, PatternError, mos_row
