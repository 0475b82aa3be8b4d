import re

FIGURE = re.compile(r"(\w+)=(\S+)")


def printed_runs(text, bench, parameter, error):
    """Figures of each line 'BENCH CORNER PARAMETER=VALUE: a=1, b=2' that signoff sim prints, by (corner, VALUE)."""
    pattern = re.compile(rf"{re.escape(bench)} (\w+) {re.escape(parameter)}=(\S+): (.*)")
    runs = {}
    for line in text.splitlines():
        match = pattern.fullmatch(line.strip())
        if not match:
            continue
        corner, value, body = match.groups()
        where = f"{corner}, {parameter}={value}"
        figures = {}
        for item in body.split(", "):
            pair = FIGURE.fullmatch(item)
            try:
                figures[pair[1]] = float(pair[2])
            except (TypeError, ValueError):
                raise error(f"garbled figure {item!r} at {where}") from None
        try:
            key = (corner, float(value))
        except ValueError:
            raise error(f"garbled {parameter} at {where}") from None
        if key in runs:
            raise error(f"two runs at {where}")
        runs[key] = figures
    return runs
