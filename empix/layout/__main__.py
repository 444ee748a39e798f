"""Layout command line"""

import sys
import time
from pathlib import Path

from . import sky130

KITS = {"sky130": sky130.build}


def main(argv):
    if len(argv) != 1 or argv[0] not in KITS:
        print(f"usage: python3 -m empix.layout {{{'|'.join(KITS)}}}", file=sys.stderr)
        return 2
    started = time.time()
    try:
        KITS[argv[0]](Path.cwd(), argv[0])
    except Exception as error:
        print(f"[layout] FAILED: {error}", file=sys.stderr)
        return 1
    print(f"[layout] done in {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
