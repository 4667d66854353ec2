# ============================================================================
# specify.py          Verilog specify blocks from the typical Liberty
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

from . import liberty

# the stated point of every specify delay: one drive 1 input with a little wire
TRANSITION_NS = 0.06
LOAD_PF = 0.005

MARK = "   // path delays, written by char/specify.py"
BLOCK = re.compile(r"^   // path delays, written by char/specify\.py.*?^   endspecify\n", re.S | re.M)


class SpecifyError(ValueError):
    pass


def _find(group, name, args=None):
    found = [g for g in group["groups"] if g["name"] == name and (args is None or g["args"] == args)]
    if len(found) != 1:
        raise SpecifyError(f"{len(found)} groups {name} {args or ''} in {group['name']} {group['args']}")
    return found[0]


def entry(table_group, transition, load):
    """The table value at a grid point, and its indices."""
    index_1, index_2, rows = liberty.table(table_group)
    try:
        i, j = index_1.index(transition), index_2.index(load)
    except ValueError:
        raise SpecifyError(f"{transition} ns, {load} pF is not a grid point of {table_group['name']}") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise SpecifyError(f"table {table_group['name']} is not {len(index_1)} x {len(index_2)}")
    return rows[i][j], (i, j)


def delays(library_text, cell, transition=TRANSITION_NS, load=LOAD_PF):
    """[(input, output, rise ns, fall ns)] of every timing arc of a cell."""
    root = liberty.parse(library_text)
    group = _find(root, "cell", [cell])
    arcs = []
    for pin in group["groups"]:
        if pin["name"] != "pin":
            continue
        for timing in (g for g in pin["groups"] if g["name"] == "timing"):
            related = timing["attrs"].get("related_pin")
            if not related:
                raise SpecifyError(f"{cell} pin {pin['args'][0]} has a timing group with no related_pin")
            rise, _ = entry(_find(timing, "cell_rise"), transition, load)
            fall, _ = entry(_find(timing, "cell_fall"), transition, load)
            arcs.append((related, pin["args"][0], rise, fall))
    if not arcs:
        raise SpecifyError(f"{cell} has no timing arc")
    return arcs


def block(arcs, library_name):
    lines = [MARK + f" from {library_name}",
             f"   // at an input transition of {TRANSITION_NS} ns and a load of {LOAD_PF} pF",
             "   specify"]
    for related, output, rise, fall in arcs:
        lines.append(f"      ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
    lines.append("   endspecify")
    return "\n".join(lines) + "\n"


def rewrite(model_text, text):
    """The model with its specify block replaced, or put before endmodule."""
    if BLOCK.search(model_text):
        return BLOCK.sub(lambda _: text, model_text, count=1)
    if model_text.count("endmodule") != 1:
        raise SpecifyError("the model must hold exactly one endmodule")
    return model_text.replace("endmodule", text + "\nendmodule", 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write specify blocks from a typical Liberty file")
    parser.add_argument("library")
    parser.add_argument("models", nargs="+")
    args = parser.parse_args(argv)
    try:
        text = Path(args.library).read_text()
        for model in map(Path, args.models):
            cell = model.stem
            arcs = delays(text, cell)
            model.write_text(rewrite(model.read_text(), block(arcs, Path(args.library).name)))
            print(f"specify: {len(arcs)} paths of {cell} from {args.library}")
    except (OSError, SpecifyError, liberty.LibertyError) as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
