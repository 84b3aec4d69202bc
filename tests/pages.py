"""A generated page against its fresh rendering, line by line (an added or a dropped line counts too)."""
import itertools


def page_diff(name, page, fresh, source):
    """None when page equals fresh; else one line naming the page, the first line that differs and source."""
    for i, (a, b) in enumerate(itertools.zip_longest(page.splitlines(), fresh.splitlines()), 1):
        if a != b:
            return f"{name} line {i} is not the bench's rendering of {source}: {a!r}"
    return None
