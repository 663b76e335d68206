# ==============================================================================
#  markdown.py  ·  Markdown tables for reports and datasheets
# ==============================================================================

from __future__ import annotations

import re

BAR = re.compile(r"(?<!\\)\|")


def cell(text: object) -> str:
    """A table cell on one line, with a bar escaped unless it already is."""
    return BAR.sub(r"\\|", str(text).replace("\n", " "))


def table(header: list[str] | tuple[str, ...], rows: list) -> list[str]:
    """Columns padded to their widest cell, under a rule of dashes."""
    header = [cell(item) for item in header]
    rows = [[cell(item) for item in row] for row in rows]
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]

    def line(row: list[str]) -> str:
        return "| " + " | ".join(item.ljust(width) for item, width in zip(row, widths)) + " |"

    return [line(header), "|" + "|".join("-" * (width + 2) for width in widths) + "|",
            *[line(row) for row in rows]]
