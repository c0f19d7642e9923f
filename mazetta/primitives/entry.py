"""Reading one [cell.NAME] table of the cell list: keys and lengths in um."""


def keys(cell, entry, required, optional=()):
    """Refuse unknown keys and missing required ones."""
    known = {"generator", *required, *optional}
    unknown = set(entry) - known
    if unknown:
        raise ValueError(f"cell {cell}: unknown keys {', '.join(sorted(unknown))}")
    for key in required:
        if key not in entry:
            raise ValueError(f"cell {cell}: {key} is missing")


def nm(cell, key, value):
    """A length in um as integer nm on the 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"cell {cell}: {key} must be a number in um, got {value!r}")
    length = round(value * 1000)
    if abs(length - value * 1000) > 1e-6 or length % 5:
        raise ValueError(f"cell {cell}: {key} = {value} um is off the 5 nm grid")
    return int(length)


def count(cell, key, value, least=1):
    """A whole number of at least `least`."""
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"cell {cell}: {key} must be a whole number of at least {least}, got {value!r}")
    return value
