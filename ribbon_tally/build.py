# ------------------------------------------------------------------
# build.py   writes every layout and netlist into build/
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .blocks.bias import bias
from .blocks.rectifier import rectifier
from .drawing import Library
from .primitives.bench import deck as primitive_deck
from .primitives.bench import offset_deck
from .primitives.sweep import build_sweep


def build(folder):
    library = Library()
    parts = build_sweep(library)
    block = rectifier(library)
    parts += [library.find("rectifier_stage"), block, bias(library)]
    gds, spice = Path(folder, "gds"), Path(folder, "spice")
    gds.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)
    for part in parts:
        library.write_gds(gds / f"{part.name}.gds", part.name)
        header = f"* {part.name}: written by ribbon_tally.build from the generator that drew its layout\n"
        (spice / f"{part.name}.spice").write_text(header + part.subcircuit.netlist())
    benches = Path(folder, "benches")
    benches.mkdir(parents=True, exist_ok=True)
    (benches / "primitives.sp").write_text(primitive_deck())
    (benches / "pair_offset.sp").write_text(offset_deck())
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribbon_tally.build")
    parser.add_argument("--out", default="build", help="output folder")
    options = parser.parse_args(argv)
    parts = build(options.out)
    print(f"built {len(parts)} cells into {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
