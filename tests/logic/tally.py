import re
import sys

totals = {"failures": 0, "unknown_outputs": 0}
for log in sys.argv[1:]:
    with open(log) as source:
        text = source.read()
    for line in text.splitlines():
        if line.startswith("error:"):
            print(f"{log}: {line}")
    for name in totals:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            sys.exit(f"{log}: no result line for {name}")
        totals[name] += int(found[0])

for name, value in totals.items():
    print(f"{name} = {value}")
