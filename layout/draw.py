import importlib
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

MODULES = {"pfb_bootstrap": "bootstrap", "pfb_slice0": "slice0"}


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in MODULES:
        sys.exit(f"usage: draw.py {{{','.join(MODULES)}}} OUT.gds")
    name, out = sys.argv[1], Path(sys.argv[2])

    top = importlib.import_module(MODULES[name]).draw()
    top.name = name
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"{out}: {name}, {len(top.dependencies(True))} device cells")


if __name__ == "__main__":
    main()
