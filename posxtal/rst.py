"""Pieces of reStructuredText for the generated documents."""


def list_table(header, rows):
    """A list-table with one header row, each row as its cells."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]
