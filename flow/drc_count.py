"""Count the errors in a KLayout DRC report, leaving out density and coverage rules."""

import re
import sys
import xml.etree.ElementTree as ElementTree

# Density and coverage are chip-level rules, met once the block is placed and filled in a die
CHIP_LEVEL = re.compile(r"density|coverage", re.I)


def count(path):
    root = ElementTree.parse(path).getroot()
    if root.tag != "report-database" or root.find("items") is None:
        raise ValueError(f"{path} is not a KLayout report database")
    rules = {category.findtext("name"): category.findtext("description") or "" for category in root.iter("category")}
    errors = 0
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if not CHIP_LEVEL.search(rules.get(rule, "")):
            errors += 1
    return errors


if __name__ == "__main__":
    print(count(sys.argv[1]))
