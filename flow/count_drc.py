# KLayout DRC counts

import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter


def fail(message):
    print(f"count_drc: {message}")
    sys.exit(1)


def read(report, log):
    """The items of one report by rule, and the rules that the deck defined."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        fail(f"cannot read {report}: {error}")
    if root.tag != "report-database" or root.find("items") is None or root.find("categories") is None:
        fail(f"{report} is no KLayout report database")
    if root.findtext("top-cell") != "sakgm_sar":
        fail(f"{report} checks {root.findtext('top-cell')}, not sakgm_sar")

    rules = {name.text for name in root.find("categories").iter("name")}
    items = Counter(item.findtext("category", "").strip("'") for item in root.find("items").iter("item"))
    if not rules or set(items) - rules:
        fail(f"{report} holds items of no rule it defines")

    # The deck prints its own total last, so a run cut short has none
    try:
        text = open(log).read()
    except OSError as error:
        fail(f"cannot read {log}: {error}")
    total = re.findall(r"^Number of DRC errors: (\d+)$", text, re.M)
    if len(total) != 1:
        fail(f"no DRC total in {log}")
    if int(total[0]) != sum(items.values()):
        fail(f"{log} counts {total[0]} errors, {report} holds {sum(items.values())} items")
    return rules, items


drc_report, drc_log, full_report, full_log = sys.argv[1:5]
rules, items = read(drc_report, drc_log)
full_rules, full_items = read(full_report, full_log)

# Split the shipped run into the rules of the first run and the density rules
density = Counter({rule: count for rule, count in full_items.items() if rule not in rules})
same = Counter({rule: count for rule, count in full_items.items() if rule in rules})
if same != items:
    fail("the two runs disagree outside the density rules")

print(f"count_drc: {len(rules)} rules without density, {len(full_rules - rules)} density rules")
for rule, count in sorted(items.items()):
    print(f"count_drc: {rule} {count}")
for rule, count in sorted(density.items()):
    print(f"count_drc: density {rule} {count}")
print(f"drc_items = {sum(items.values())}")
print(f"density_items = {sum(density.values())}")
