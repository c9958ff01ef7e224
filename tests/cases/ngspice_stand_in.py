# ==============================================================================
# ngspice_stand_in.py                 Scripted ngspice for the runner tests
# ==============================================================================

import sys
import time
from pathlib import Path

deck = Path(sys.argv[-1])
start = time.time()
code = 0

for line in deck.read_text().splitlines():
    words = line.split()
    if words[:2] != ["*", "stand-in"]:
        continue
    action, argument = words[2], " ".join(words[3:])
    if action == "write":
        Path(argument).write_text("0 1\n1 2\n")
    elif action == "say":
        print(argument)
    elif action == "sleep":
        time.sleep(float(argument))
    elif action == "spin":
        while time.process_time() < float(argument):
            sum(range(100000))
    elif action == "exit":
        code = int(argument)

Path(deck.stem + ".times").write_text(f"{start} {time.time()}\n")
sys.exit(code)
