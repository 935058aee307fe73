# Application window configuration

# The coils are parts outside the macro, so a board may give them another quality factor, and its
# ground return adds to the source inductance. The window runs the trimmed bench at the typical
# corner with all three coils at other Q, and with more ground return in series with Ls, drawn as a
# larger source coil of the same Q. The trimmed bench reads the corner's params coil_q and
# ground_return (henries). As in vibtrim.crossings, this writes a copy of the locked limits with
# the corners replaced, and a copy of the configuration that includes it.

import sys

from vibtrim.crossings import write_with_corners

# name, coil Q, ground return in series with Ls (H); q8 is the design, run again so the table is one run's
VARIANTS = (
    ("q7", 7, 0.0),
    ("q8", 8, 0.0),
    ("q9", 9, 0.0),
    ("q10", 10, 0.0),
    ("q8_return_0p1nh", 8, 0.1e-9),
    ("q8_return_0p2nh", 8, 0.2e-9),
)


def corner_tables():
    """Every variant at the typical corner: tt, 1.8 V, 27 C, typical passives."""
    lines = []
    for name, coil_q, ground_return in VARIANTS:
        lines += ["[[corner]]", f'name = "{name}"', 'process = "tt"', "vdd = 1.8", "temp = 27",
                  'res = "typ"', 'cap = "typ"', f"params = {{coil_q = {coil_q}, ground_return = {ground_return!r}}}", ""]
    return "\n".join(lines)


def write(limits, config, folder):
    return write_with_corners(limits, config, folder, corner_tables(), "window")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m vibtrim.window LIMITS CONFIG FOLDER")
    write(*sys.argv[1:])
