# ==============================================================================
# build_tables.py : build every sizing table under build/tables
# ==============================================================================

import sys
import time
from concurrent.futures import ProcessPoolExecutor

import delay_tables
import gmid_tables

# Two ngspice runs at most, each on one thread, since the machine is shared.
WORKERS = 2


def main():
    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        gmid_tables.build(pool.map)
        delay_tables.build(pool.map)
    print(f"tables built in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
