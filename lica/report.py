"""Tables for the generated parts of the docs."""


def rst_table(header, body):
    """Lines of a reStructuredText simple table."""
    widths = [max(len(line[column]) for line in [header, *body]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def show(line):
        return "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()

    return [rule, show(header), rule, *map(show, body), rule]
