"""The product top in its bench decks, run at a corner that signoff hands over."""

import re

from sarbench.spice import ROOT, SimulationError

INCLUDE = re.compile(r"(?m)^\.include\s+\$ROOT/(\S+)\s*$")


def inline(text, depth=0, root=ROOT):
    """Replace every '.include $ROOT/...' by the file it names, as signoff does for decks."""
    if depth > 8:
        raise SimulationError("includes nest too deep")

    def expand(match):
        path = root / match.group(1)
        if not path.exists():
            raise SimulationError(f"{path} is missing; run make first")
        return inline(path.read_text(), depth + 1, root)

    return INCLUDE.sub(expand, text).replace("$ROOT", str(root))


def set_params(deck, **values):
    """Give each named .param a new value; each name must be set on exactly one line."""
    for name, value in values.items():
        pattern = re.compile(rf"(?m)^(\.param\b.*?\b{name}=)(\S+)")
        deck, count = pattern.subn(lambda match: f"{match.group(1)}{value:g}", deck)
        if count != 1:
            raise SimulationError(f"the deck sets {name} on {count} lines, not one")
    return deck


# the product top with its logic as RTL through d_cosim, for the long benches
RTL_VIEW = {".include $ROOT/spice/sar_adc.spice": ".include $ROOT/benches/sar_adc_rtl.spice"}


def deck_at(name, header, cells, views=None, **values):
    """A bench deck of benches/, with the corner's header and cells and new parameters.

    views swaps include lines, each of which must be in the deck exactly once.
    """
    text = (ROOT / "benches" / name).read_text()
    for old, new in (views or {}).items():
        if text.count(old) != 1:
            raise SimulationError(f"{name} has no single line '{old}'")
        text = text.replace(old, new)
    title, _, body = text.partition("\n")
    return "\n".join([title, header, cells, set_params(inline(body), **values)])
