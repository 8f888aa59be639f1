"""The extracted core as every simulation of signoff/lica.toml reads it: fingers folded into m.

Magic extracts each finger of a multi-finger MOS as an instance of its own: the core's
extraction holds 591 MOS instances where the schematic holds about 30, and each costs a
PSP evaluation at every time step. Fingers whose lines agree in every field but the name
(the same nets in the same orientation, the same w, l, ad, as, pd and ps) are one device
with m, the same circuit (lica.stress.merge_fingers); a 360 ns wake-up at typical read the
same wake-up, gain and settled amplitude to six digits in a sixth of the time. Over
mismatch the kit's card scales the threshold and mobility spreads by m*w*l but draws the
w and l offsets once an instance, so the fingers of a folded instance share them, as those
of one multi-finger device in a schematic do; README, section Layout, gives the spreads of
both netlists.

    python -m lica.fold build/extracted/lica_core.spice build/extracted/lica_core_folded.spice
"""

import argparse
import sys
from pathlib import Path

from lica.errors import MeasurementError
from lica.stress import extracted_mos, merge_fingers

CELL = "lica_core"

# the header of the core's netlist in a run folder: signoff's own extraction, or the
# project's (this folded one, named in the cell's extracted key)
EXTRACTED_HEADERS = (f"* {CELL}, extracted by Magic", f"* {CELL}, extracted by the project")


def is_extracted(text):
    """Whether a run's netlist holds the drawn core's extraction, from the header that signoff gives it."""
    return any(line.strip() in EXTRACTED_HEADERS for line in text.splitlines() if line.startswith("*"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("extracted", type=Path, help="signoff extract's netlist of the core")
    parser.add_argument("folded", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        if not is_extracted(text):
            raise MeasurementError(f"{args.extracted}: not Magic's extraction of {CELL}")
        folded = merge_fingers(text, CELL)
        before = len(extracted_mos(text, CELL)[1])
        after = len(extracted_mos(folded, CELL)[1])
    except (OSError, MeasurementError) as error:
        print(f"lica.fold: {error}", file=sys.stderr)
        return 1
    args.folded.write_text(folded)
    print(f"lica.fold: {before} MOS lines of {CELL} as {after} in {args.folded}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
