"""One write trial of the monitor row at code 15, vref at the corner's value."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure, spicerun, trim  # noqa: E402


def main():
    supply = float(spicerun.environment("SIGNOFF_VDD"))
    reference = float(spicerun.environment("SIGNOFF_VREF"))
    with open(spicerun.environment("SIGNOFF_NETLIST")) as handle:
        netlist = handle.read()
    edit = trim.die_edit(netlist, trim.write_drives())
    found = spicerun.values(trim.run_retried("write", "write trial", lambda reltol: trim.write_body(reference, reltol), edit))
    settled = spicerun.need(found, "vwl_settled")[0]
    print(measure.figures_text({"writes": int(trim.writes(found, supply)), "vwl_mv": 1e3 * settled,
                                "headroom_mv": 1e3 * (supply - settled)}))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        sys.exit(f"write_trial: {error}")
