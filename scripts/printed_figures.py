#------------------------------------------------------------------------------
# printed_figures.py  figures printed as 'name = number'
#------------------------------------------------------------------------------

import math
import re

# ngspice's own .meas lines pad the equals sign, so they never match.
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")

# OpenSTA prints 1e30 for a path it does not time.
LARGEST = 1e6


def read_figures(text, names, error):
    """Each name printed exactly once, as a finite number below LARGEST in
    size; anything else raises the caller's own error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise error(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise error(f"{name} is not a number: {value}") from None
        if not math.isfinite(number) or abs(number) > LARGEST:
            raise error(f"{name} = {value} is no measured value")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise error("missing figures: " + " ".join(sorted(missing)))
    return found
