"""Active power of the column at 100 kS/s: ngspice for the analog part, OpenSTA for the logic.

Run by signoff as a command bench. Prints active_uw and its parts, in uW.
"""

import os
import sys

from kusan import column_run, logic_power

PARTS = ("column_uw", "analog_vdd_uw", "vrefp_uw", "vrefn_uw", "ibias_uw")
REFERENCE_CHARGES = ("vrefp_charge_fc", "vrefn_charge_fc")


def main():
    root = os.getcwd()
    try:
        env = column_run.start(root)
        folder = env["SIGNOFF_DIR"]
        deck = column_run.column_deck("Power over four frames", "benches/power_frames.spice", root,
                                      env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        figures = column_run.run_column_deck(folder, "power.sp", deck)
        parts = column_run.require(figures, PARTS, "the power deck")
        charges = column_run.require(figures, REFERENCE_CHARGES, "the power deck")
        codes = column_run.require(figures, [f"frame_code{index}" for index in range(4)], "the power deck")
        logic = logic_power.frame_power(root, folder, codes)
    except column_run.RunError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    logic_uw = logic["total_w"] * 1e6
    for name, value in zip(PARTS, parts):
        print(f"{name} = {value:.4g}")
    for name, value in zip(REFERENCE_CHARGES, charges):
        print(f"{name} = {value:.4g}")
    print(f"logic_uw = {logic_uw:.4g}")
    print(f"active_uw = {sum(parts) + logic_uw:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
