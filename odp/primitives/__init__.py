"""Analog primitives built from the kit's devices; each returns layout + the schematic it must match."""
from odp.primitives.cap_array import cap_array  # noqa: F401
from odp.primitives.circuit import Circuit  # noqa: F401
from odp.primitives.diode_row import diode_row  # noqa: F401
from odp.primitives.guard_ring import GuardRing, guard_ring, ring_is_continuous  # noqa: F401
from odp.primitives.mirror import current_mirror  # noqa: F401
from odp.primitives.pair import diff_pair  # noqa: F401
