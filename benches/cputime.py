"""CPU-time table of the div2 benches"""

import sys
from collections import defaultdict


def main(path):
    table = defaultdict(dict)
    corners = []
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if len(fields) != 5:
                sys.exit(f"cputime: unreadable line '{line.strip()}' in {path}")
            bench, corner, user, system, _wall = fields
            table[bench][corner] = float(user) + float(system)
            if corner not in corners:
                corners.append(corner)
    print("| bench | " + " | ".join(corners) + " |")
    print("|---|" + "---:|" * len(corners))
    for bench, row in table.items():
        print(f"| {bench} | " + " | ".join(f"{row[c]:.0f}" if c in row else "not run" for c in corners) + " |")
    total = sum(sum(row.values()) for row in table.values())
    print(f"\nCPU seconds in all: {total:.0f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cputime.py TIMES")
    main(sys.argv[1])
