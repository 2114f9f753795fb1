#!/usr/bin/env python3
import re
import sys
from pathlib import Path

MODEL = "npn13g2"
SELFT = re.compile(r"(?<![\w.])selft\s*=\s*[^\s=]+", re.IGNORECASE)


def statements(lines):
    group = []
    for line in lines:
        if line.startswith("+") and group:
            group.append(line)
            continue
        if group:
            yield group
        group = [line]
    if group:
        yield group


def model(group):
    words = " ".join(line.lstrip("+") for line in group).replace("=", " = ").split()
    if not words or words[0][0] not in "xX":
        return None
    if "=" in words:
        words = words[:words.index("=") - 1]
    return words[-1].lower() if len(words) > 1 else None


def without_self_heating(group):
    if model(group) != MODEL:
        return group
    if any(SELFT.search(line) for line in group):
        return [SELFT.sub("selft=0", line) for line in group]
    return group[:-1] + [group[-1].rstrip() + " selft=0"]


def main(source, target):
    path = Path(source)
    if not path.is_file():
        sys.exit(f"selft: no netlist at {source}")
    lines = path.read_text().splitlines()
    if not any(line.strip() for line in lines):
        sys.exit(f"selft: {source} is empty")

    edited, count = [], 0
    for group in statements(lines):
        result = without_self_heating(group)
        count += result is not group
        edited += result

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(edited) + "\n")
    print(f"{target}: selft=0 on {count} {MODEL}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: selft.py EXTRACTED EDITED")
    main(*sys.argv[1:])
