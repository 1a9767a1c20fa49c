"""Bench and corner names of a configuration"""

import argparse
import sys
import tomllib
from pathlib import Path


def load(path):
    """The configuration with its included files merged, lists added up."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"names: no configuration {path}")
    config = tomllib.loads(path.read_text())
    include = config.pop("include", None)
    # Take one included file or a list of them, each with its own includes
    for name in [include] if isinstance(include, str) else include or []:
        for key, value in load(name).items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("--bench", help="stop unless this bench is configured")
    parser.add_argument("--corner", help="stop unless this corner is configured")
    args = parser.parse_args()

    config = load(args.config)
    benches = [bench["name"] for bench in config.get("bench", [])]
    corners = [corner["name"] for corner in config.get("corner", [])]
    for kind, given, known in (("bench", args.bench, benches), ("corner", args.corner, corners)):
        if given is not None and given not in known:
            print(f"names: no {kind} {given!r} in {args.config}; choose from {', '.join(known)}", file=sys.stderr)
            sys.exit(2)
    if args.bench is None and args.corner is None:
        print("benches:", " ".join(benches))
        print("corners:", " ".join(corners))


if __name__ == "__main__":
    main()
