"""Print every device size with its reason, from the tables of one corner."""
import argparse
import importlib
from pathlib import Path

BLOCKS = ["slice", "chain", "hvdrv"]


def main():
    parser = argparse.ArgumentParser(prog="python3 -m sizing", description=__doc__)
    parser.add_argument("--tables", default="build/tables/tt", help="folder of one corner's tables")
    args = parser.parse_args()
    tables = Path(args.tables)
    for block in BLOCKS:
        module = importlib.import_module(f"sizing.{block}")
        print(f"# benzol_{block}")
        module.main(tables)


if __name__ == "__main__":
    main()
