#!/usr/bin/env python3
"""D = +-3 conversions of the whole stage with 10 Ohm and with near-zero reference sources."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from ramp import deck, environment, input_sources, records, run_all, static_points  # noqa: E402

# two conversions at each end of the range, where D = -3 and +3
STEPS = (2, 61, 0, 63)


def main():
    try:
        folder, header, netlist, vdd, kit_cells = environment()
        sources = input_sources(static_points(STEPS))
        jobs = [
            (folder / "ten_ohm", deck(header, netlist, kit_cells, sources, len(STEPS))),
            (folder / "stiff", deck(header, netlist, kit_cells, sources, len(STEPS), reference_ohms=1e-3)),
        ]
        run_all(jobs)
        ten = records(folder / "ten_ohm", vdd)
        stiff = records(folder / "stiff", vdd)
        if len(ten) != len(STEPS):
            raise MeasureError("reference runs gave the wrong number of conversions")
        codes = {row[2] for row in ten + stiff}
        if not codes <= {0, 6} or len(codes) != 2:
            raise MeasureError(f"expected D = -3 and +3 only, got codes {sorted(codes)}")
        shift = measure.reference_shift(ten, stiff)
        worst = max(abs(measure.residue_error(*row)) for row in ten + stiff)
    except (MeasureError, OSError) as error:
        print(f"references: {error}", file=sys.stderr)
        return 1
    print(f"reference_source_shift_mv = {shift * 1e3:.4f}")
    print(f"reference_residue_error_mv = {worst * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
