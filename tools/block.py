"""One block deck in its run folder, with the operating-point check that every bench makes first.

usage: block.py NAME FOLDER CORNER

FOLDER holds NAME.sp beside header.spice and cells.spice. The deck's
operating point is solved first and refused, with the node named, when a
node lies outside -0.3 V to vdd + 1.2 V or the supply sources draw more than
twice the IP's current budget; then the deck's own analyses run, and an
ngspice error line fails the run. A failed measure is the deck's own to
judge: the searches step until one fails, and a deck echoes its own failures.
"""
import pathlib
import re
import sys
import types

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import corners, spice  # noqa: E402

MEASURE = ("Error: measure",)


def value(text, params):
    """A SPICE number, or a braced expression of PARAMS."""
    text = text.strip().lower()
    if text.startswith("{") and text.endswith("}"):
        return float(eval(text[1:-1], {"__builtins__": {}}, dict(params)))
    return spice.number(text)


def resolved(deck, vdd):
    """DECK with each braced .ic value as the number ngspice makes of it.

    The runner reads a node's .ic as a number, and the block decks write some
    as expressions of vdd and their own .param lines.
    """
    params = {"vdd": vdd}
    lines = []
    for line in deck.splitlines(keepends=True):
        words = line.lower().split()
        if words and words[0] == ".param":
            for name, text in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                try:
                    params[name.lower()] = value(text, params)
                except (spice.SimulationError, ValueError, NameError, SyntaxError, ZeroDivisionError):
                    pass    # a parameter no .ic uses may stay unread
        elif words and words[0] == ".ic":
            line = re.sub(r"\{[^}]*\}", lambda match: f"{value(match[0], params):.6g}", line)
        lines.append(line)
    return "".join(lines)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip().splitlines()[2])
    name, folder, corner = sys.argv[1:]
    setup = types.SimpleNamespace(dir=pathlib.Path(folder).resolve(), vdd=float(corners.lookup(corner)["vdd"]))
    try:
        deck = resolved((setup.dir / f"{name}.sp").read_text(), setup.vdd)
        # no time limit, as before the check: a deck's length is set by its own analyses
        spice.run(setup, name, deck, timeout=None, allow=MEASURE)
    except (ValueError, NameError, SyntaxError) as error:
        sys.exit(f"{name} at {corner}: can't read an .ic value: {error}")
    except spice.SimulationError as error:
        sys.exit(f"{name} at {corner}: {error}")


if __name__ == "__main__":
    main()
