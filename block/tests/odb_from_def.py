# ============================================================================
# odb_from_def.py     OpenROAD databases of the via-location cases
# ============================================================================

# Runs inside OpenROAD's Python:
#   openroad -no_init -no_splash -exit -python odb_from_def.py ...

import argparse
import sys
from pathlib import Path

import odb


def main():
    parser = argparse.ArgumentParser(description="Write one .odb for each DEF, read over the LEF.")
    parser.add_argument("--lef", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path, help="folder for the .odb files")
    parser.add_argument("--lef-only", metavar="NAME",
                        help="also write NAME.odb, holding the LEF and no block")
    parser.add_argument("defs", nargs="*", type=Path)
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)

    for path in args.defs:
        database = odb.dbDatabase.create()
        odb.read_lef(database, str(args.lef))
        if odb.read_def(database.getTech(), str(path)) is None:
            sys.exit(f"{path}: not read")
        odb.write_db(database, str(args.out / f"{path.stem}.odb"))

    if args.lef_only:
        database = odb.dbDatabase.create()
        odb.read_lef(database, str(args.lef))
        odb.write_db(database, str(args.out / f"{args.lef_only}.odb"))


if __name__ == "__main__":
    main()
