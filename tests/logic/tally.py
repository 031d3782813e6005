import re
import sys

NAMES = ("failures", "unknown_outputs")


def main(logs):
    totals = dict.fromkeys(NAMES, 0)
    for log in logs:
        with open(log) as source:
            text = source.read()
        for line in text.splitlines():
            if line.startswith("error:"):
                print(f"{log}: {line}")
        for name in NAMES:
            found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
            if len(found) != 1:
                sys.exit(f"{log}: no result line for {name}")
            totals[name] += int(found[0])

    for name, value in totals.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
