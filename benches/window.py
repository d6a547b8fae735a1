import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iwaku.mismatch import read_raw, unit_deck, unit_values
from iwaku.coupling import coupling_units, input_coupling
from iwaku.model import array_from_netlist, window
from iwaku.runs import ngspice, setting

TOP = ROOT / "cells" / "pfb_top.spice"


def main():
    folder = Path(setting("window", "SIGNOFF_DIR"))
    netlist = Path(setting("window", "SIGNOFF_NETLIST"))
    header = Path(setting("window", "SIGNOFF_HEADER"))
    # The top is a schematic that the whole-circuit decks include as it is, so it is read here
    # too, after the cells that signoff gives.
    try:
        text = netlist.read_text() + "\n" + TOP.read_text()
        array = array_from_netlist(text)
        couplings = input_coupling(text)
    except (OSError, ValueError) as error:
        sys.exit(f"window: {netlist} and {TOP}: {error}")

    # UNIT RUN
    deck, raw = folder / "units.sp", folder / "units.raw"
    deck.write_text(unit_deck(array, header, raw.name))
    raw.unlink(missing_ok=True)
    ngspice("window", folder, deck.name)
    try:
        units, load = unit_values(array, read_raw(raw))
    except ValueError as error:
        sys.exit(f"window: {error}")

    # MODEL
    result = window(array, units, load)
    every = np.concatenate(units)
    print(f"{every.size} units, mean {every.mean() * 1e15:.4f} fF, output load {load * 1e15:.2f} fF")
    for tap, coefficient in enumerate(result.coefficients):
        print(f"tap {tap}: {coefficient * 240:.4f}/240")
    print("gains (dB): " + ", ".join(f"{name} {value:.3f}" for name, value in result.gains_db.items()))
    print(f"unit_sigma_pct = {every.std(ddof=1) / every.mean() * 100:.4f}")
    print(f"coef_error_pct = {result.coef_error_pct:.4f}")
    print(f"sidelobe_db = {result.sidelobe_db:.3f}")

    # INPUT COUPLING
    # what the held nodes keep of the differential input at the opening of O, from the netlist's capacitors
    branches, total = coupling_units(couplings)
    for coupling in couplings:
        print(f"{coupling.node}: {coupling.own * 1e15:.3f} fF to its own input, {coupling.other * 1e15:.3f} fF to the other")
    print("coupling by branch (units): " + ", ".join(f"{branch} {value:+.4f}" for branch, value in branches.items()))
    print(f"coupling_units = {abs(total):.4f}")


if __name__ == "__main__":
    main()
