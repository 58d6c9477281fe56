"""reStructuredText pieces for the generated tables in doc/."""


def list_table(rows, header):
    """The lines of a list-table with a header row, each row a list of cells."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines
