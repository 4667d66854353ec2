# ============================================================================
# rail.py             tail current per site against the rail limit
# ============================================================================

import math

# Cell template, rail current at the fast corner
LIMIT_UA_PER_SITE = 20.0


class RailError(ValueError):
    pass


def per_site_ok(itail_per_site_ua, limit=LIMIT_UA_PER_SITE):
    """True where a cell's tail current per site is within the rail limit."""
    # A zero or negative current is a dead cell or a reversed sense source,
    # never a pass.
    if not math.isfinite(itail_per_site_ua) or itail_per_site_ua <= 0:
        raise RailError(f"tail current per site {itail_per_site_ua} uA is no current")
    return itail_per_site_ua <= limit
