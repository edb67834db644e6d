#==============================================================================
# netlist.py             SPICE netlist line reading
#==============================================================================

BLANKS   = "".join(chr(code) for code in range(33))
COMMENTS = ("*", "$", "#", "//")


def is_comment(line):
    """True for a blank or comment line, which ngspice passes over when it joins + lines."""
    stripped = line.lstrip(BLANKS)
    return not stripped or stripped.startswith(COMMENTS)


def logical_lines(text):
    # ngspice joins a + line to the last line that is neither blank nor a
    # comment, so comments between a card and its continuation stay in place
    lines = []
    last = None
    for line in text.splitlines():
        stripped = line.lstrip(BLANKS)
        if stripped.startswith("+") and last is not None:
            lines[last] += " " + stripped[1:]
            continue
        if not is_comment(line):
            last = len(lines)
        lines.append(line)
    return lines
