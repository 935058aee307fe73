# Untrimmed S11 reduction
import os
from pathlib import Path

from vibtrim import ngspice, rf


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    freq, vectors = ngspice.read_wrdata(folder / "untrimmed_s11.txt", ["s11"])
    worst, at = rf.worst_s11_db(freq, vectors["s11"])
    print(f"s11_db = {worst:.4f}")
    print(f"s11_worst_ghz = {at / 1e9:.4f}")


if __name__ == "__main__":
    main()
