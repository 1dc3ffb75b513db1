#!/usr/bin/env python3
"""Writes menvig_macro_split, the macro with one supply pin for each block, for benches/idle_split.sp."""

import re
import sys
from pathlib import Path

GROUPS = (("xarr", "VDD_ARR"), ("xdec", "VDD_DEC"), ("xcol", "VDD_COL"), ("xhdr_col", "VDD_COL"))


def supply_of(instance):
    for prefix, pin in GROUPS:
        if instance.startswith(prefix):
            return pin
    return "VDD_BUF"


def split(text):
    lines = []
    for line in text.splitlines():
        if line.startswith(".subckt menvig_macro "):
            line = line.replace(".subckt menvig_macro ", ".subckt menvig_macro_split ")
            line = re.sub(r" VDD VSS$", " VDD_ARR VDD_DEC VDD_COL VDD_BUF VSS", line)
        elif line.startswith(".ends menvig_macro"):
            line = ".ends menvig_macro_split"
        elif line.startswith("x"):
            instance = line.split()[0]
            line, count = re.subn(r" VDD( VSS)? (\w+)$", rf" {supply_of(instance)}\1 \2", line)
            if count != 1:
                raise SystemExit(f"idle_split: no supply pins on {instance}")
        lines.append(line)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    Path(target).write_text(split(Path(source).read_text()))
