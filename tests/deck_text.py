import re

NANO = 1e-9


def statements(text):
    """Element lines of a deck, the control block and comments left out."""
    found, inside = [], False
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped == ".control":
            inside = True
        elif stripped == ".endc":
            inside = False
        elif stripped and not inside and not stripped.startswith(("*", ".")):
            found.append(stripped)
    return found


def sources(text):
    return {fields[1]: " ".join(fields[3:]) for fields in map(str.split, statements(text)) if fields[0][0] == "v"}


def points(source):
    match = re.fullmatch(r"pwl\((.*)\)", source)
    assert match, source
    return [float(field[:-1]) * NANO if field.endswith("n") else float(field) for field in match.group(1).split()]
