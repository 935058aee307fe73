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


def without_corners(text):
    """The limits text with every [[corner]] table removed, and every row's corners list too."""
    blocks = re.split(r"(?m)^(?=\[)", text)
    kept = [block for block in blocks if not block.startswith("[[corner]]")]
    if len(kept) == len(blocks):
        raise ValueError("the limits name no corner")
    # Rows limited to typical are judged at every crossing instead
    return re.sub(r"(?m)^corners = .*\n(reason = .*\n)?", "", "".join(kept))


def corner_tables():
    lines = []
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"', ""]
    return "\n".join(lines)


def write(limits, config, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Limits with the crossings in place of the corners
    text = without_corners(Path(limits).read_text())
    crossed_limits = folder / "vibtrim.limits.toml"
    crossed_limits.write_text(text.rstrip("\n") + "\n\n" + corner_tables())

    # Configuration that includes them
    source = Path(config).read_text()
    pattern = re.compile(r'(?m)^include = ".*"$')
    if not pattern.search(source):
        raise ValueError(f"{config} has no include line")
    crossed_config = folder / "vibtrim.toml"
    crossed_config.write_text(pattern.sub(f'include = "{crossed_limits}"', source))
    print(f"crossings: wrote {crossed_config} with {len(CROSSINGS)} corners")
    return crossed_config


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m vibtrim.crossings LIMITS CONFIG FOLDER")
    write(*sys.argv[1:])
