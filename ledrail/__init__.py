class LedrailError(Exception):
    pass


SUFFIXES = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}


def parse_number(text):
    """Read a number written with an optional SPICE scale suffix (2u, 1.5n, 3meg)."""
    word = text.strip().lower()
    try:
        return float(word)
    except ValueError:
        pass
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if word.endswith(suffix):
            try:
                return float(word[: -len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    raise LedrailError(f"not a number: {text!r}")
