"""Power-down current of the column with the clock stopped, logic leakage included.

Run by signoff as a command bench. Prints current_na and its parts, in nA.
"""

import os
import sys

from kusan import column_run, logic_power

PARTS = ("vdd_na", "vrefp_na", "vrefn_na", "ibias_na")


def leakage_view(temperature):
    """The kit has no hot fast view, so hot corners take the slow 125 C Liberty, which
    understates the leakage at fast_hot."""
    return "slow_125c" if temperature > 27.0 else "typical"


def main():
    root = os.getcwd()
    try:
        env = column_run.environment()
        folder = env["SIGNOFF_DIR"]
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if temperature != temperature:
            raise column_run.RunError("SIGNOFF_TEMP is unset")
        column_run.write_spiceinit(folder, root)
        deck = column_run.column_deck("Power-down current", "benches/standby_hold.spice", root,
                                      env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        figures = column_run.run_column_deck(folder, "standby.sp", deck)
        parts = column_run.require(figures, PARTS, "the standby deck")
        view = leakage_view(temperature)
        logic = logic_power.standby_leakage(root, folder, view)
    except column_run.RunError as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1
    logic_na = logic["leakage_w"] / logic_power.liberty_volts(view) * 1e9
    print(f"logic leakage from {logic_power.ROUTED_NETLIST} (routed by the stock flow, clock tree, "
          f"port and hold buffers, sg13g2_fill cells with no leakage in Liberty), "
          f"Liberty {logic_power.LIBERTY[view][0]}")
    if view == "slow_125c":
        print(f"logic leakage: {' '.join(leakage_view.__doc__.split())}")
    for name, value in zip(PARTS, parts):
        print(f"{name} = {value:.4g}")
    print(f"logic_na = {logic_na:.4g}")
    print(f"current_na = {sum(parts) + logic_na:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
