import importlib
import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import checks  # noqa: E402

MODULES = {"pfb_bootstrap": "bootstrap", "pfb_slice0": "slice0"}


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in MODULES:
        sys.exit(f"usage: draw.py {{{','.join(MODULES)}}} OUT.gds")
    name, out = sys.argv[1], Path(sys.argv[2])

    drawn = importlib.import_module(MODULES[name]).draw()
    top, probes = drawn if isinstance(drawn, tuple) else (drawn, None)
    top.name = name
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)

    # A cell is written only once VSS is one metal net. The slice names its VSS points and has every MIM
    # bottom plate on VSS; the bootstrap's boot capacitor is floating, so only its ptaps are held to it.
    draft = out.with_name(out.name + ".draft")
    library.write_gds(draft)
    if probes is not None:
        found = checks.vss_problems(draft, name, probes=probes)
        what = f"{len(probes)} named points, every ptap and MIM bottom plate"
    else:
        found = checks.vss_problems(draft, name, bottom_plates=False)
        what = "every ptap"
    if found:
        for line in found:
            print(f"{name}: {line}", file=sys.stderr)
        draft.unlink()
        sys.exit(f"{name}: VSS is not one metal net ({len(found)} problems), {out} not written")
    print(f"{name}: VSS is one metal net ({what})")
    os.replace(draft, out)
    print(f"{out}: {name}, {len(top.dependencies(True))} device cells")


if __name__ == "__main__":
    main()
