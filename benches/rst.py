# ----------------------------------------------------------------------------
# rst.py    Grid tables and headers for generated documents
# ----------------------------------------------------------------------------

import subprocess
import textwrap

WRAP = 48


def grid_table(header, rows, wrap=WRAP):
    cells = [[textwrap.wrap(str(text), wrap) or [""] for text in row]
             for row in [header] + rows]
    widths = [max(len(line) for row in cells for line in row[column])
              for column in range(len(header))]

    def rule(mark):
        return "+" + "+".join(mark * (width + 2) for width in widths) + "+"

    def lines(row):
        height = max(len(cell) for cell in row)
        return ["| " + " | ".join((cell[index] if index < len(cell) else "")
                                  .ljust(width)
                                  for cell, width in zip(row, widths)) + " |"
                for index in range(height)]

    out = [rule("-")] + lines(cells[0]) + [rule("=")]
    for row in cells[1:]:
        out += lines(row) + [rule("-")]
    return "\n".join(out)


def title(text, mark="=", over=False):
    line = mark * len(text)
    return f"{line}\n{text}\n{line}" if over else f"{text}\n{line}"


def source_state(root):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                            capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--",
                              "xschem", "spice", "benches", "measure"],
                             cwd=root, capture_output=True, text=True).stdout
    if not commit:
        return "an unknown commit"
    return f"commit {commit}" + (" with local changes" if changed.strip() else "")
