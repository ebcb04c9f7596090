#!/usr/bin/env python3
import sys
import tomllib

LIMITS = "signoff/ledrail.limits.toml"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: corner.py CORNER")
    name = sys.argv[1]
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for corner in corners:
        if corner["name"] == name:
            print(corner["vdd"])
            return
    known = ", ".join(corner["name"] for corner in corners)
    sys.exit(f"unknown corner '{name}': {LIMITS} has {known}")


if __name__ == "__main__":
    main()
