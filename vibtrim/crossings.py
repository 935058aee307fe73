# Crossing configuration

# The specification's corners pair slow transistors with high passives and a low supply, and fast
# transistors with low passives and a high supply. The crossings mix them the other way. signoff
# takes its corners from the included limits, so this writes a copy of the locked limits with the
# corners replaced, and a copy of the configuration that includes it.

import re
import sys
from pathlib import Path

CROSSINGS = (
    ("x_ss_cold_hv", "ss", 1.98, -40, "high"),
    ("x_ff_hot_lv", "ff", 1.62, 85, "low"),
    ("x_ss_low", "ss", 1.62, 85, "low"),
    ("x_ff_high", "ff", 1.98, -40, "high"),
)


def without_row_corners(text):
    """The text with every row's corners list, and the reason beside it, removed."""
    return re.sub(r"(?m)^corners = .*\n(reason = .*\n)?", "", text)


def without_corners(text):
    """The limits text with every [[corner]] table removed, and every row's corners list too."""
    blocks = re.split(r"(?m)^(?=\[)", text)
    kept = [block for block in blocks if not block.startswith("[[corner]]")]
    if len(kept) == len(blocks):
        raise ValueError("the limits name no corner")
    # Rows limited to typical are judged at every crossing instead
    return without_row_corners("".join(kept))


def corner_tables():
    lines = []
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"', ""]
    return "\n".join(lines)


def write_with_corners(limits, config, folder, corners, label):
    """A copy of the limits with `corners` (TOML tables) in place of its own, and a configuration including it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Limits with the new corners
    text = without_corners(Path(limits).read_text())
    new_limits = folder / "vibtrim.limits.toml"
    new_limits.write_text(text.rstrip("\n") + "\n\n" + corners)

    # Configuration that includes them
    source = Path(config).read_text()
    pattern = re.compile(r'(?m)^include = ".*"$')
    if not pattern.search(source):
        raise ValueError(f"{config} has no include line")
    # Drop the configuration's own rows that are limited to named corners, such as the mission
    # power at typical, because no such corner is left
    blocks = re.split(r"(?m)^(?=\[)", pattern.sub(f'include = "{new_limits}"', source))
    kept = [block for block in blocks if not re.search(r"(?m)^corners = ", block)]
    for block in blocks:
        if block not in kept:
            print(f"{label}: left out the row {re.search(r'(?m)^name = (.*)$', block).group(1)}, which names its corners")
    new_config = folder / "vibtrim.toml"
    new_config.write_text("".join(kept))
    print(f"{label}: wrote {new_config} with {corners.count('[[corner]]')} corners")
    return new_config


def write(limits, config, folder):
    return write_with_corners(limits, config, folder, corner_tables(), "crossings")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m vibtrim.crossings LIMITS CONFIG FOLDER")
    write(*sys.argv[1:])
