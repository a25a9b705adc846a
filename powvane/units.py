"""SI-prefixed numbers."""

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_si(text):
    """Return the float value of a number such as 1.5u, 20k or 3meg."""
    value = text.strip().lower()
    for prefix in sorted(PREFIXES, key=len, reverse=True):
        if value.endswith(prefix):
            number = value[: -len(prefix)]
            try:
                return float(number) * PREFIXES[prefix]
            except ValueError:
                break
    try:
        return float(value)
    except ValueError:
        raise ValueError(f"not a number: {text!r}") from None
