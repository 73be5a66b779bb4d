# ============================================================================
# netlists.py   Command line that writes block netlists
# ============================================================================

import argparse
import sys
from pathlib import Path

from mamris.primitives.params import ParameterError
from mamris.primitives.schematic import spice_text


def write_blocks(blocks, generator, description, argv=None):
    """Write build/blocks/NAME.spice for the named blocks, or all of them."""
    program = Path(generator).stem
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default="build/blocks")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or list(blocks):
        try:
            text = spice_text(blocks[name](), generator)
        except (ParameterError, KeyError) as error:
            print(f"{program}: {error}", file=sys.stderr)
            return 1
        (out / f"{name}.spice").write_text(text)
        print(f"{program}: wrote {out / (name + '.spice')}")
    return 0
