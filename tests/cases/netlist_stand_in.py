"""Stand-in for the Hdl21 venv's python."""

import json
import sys
from pathlib import Path

mode = sys.argv[1]
request = json.load(sys.stdin)

# Fail as a venv without hdl21 would
if mode == "fails":
    print("ModuleNotFoundError: No module named 'hdl21'", file=sys.stderr)
    sys.exit(1)

# Answer with text that is not JSON
if mode == "garbled":
    print("<html>proxy error</html>")
    sys.exit(0)

# Answer every job with the stage netlist of the file named after the mode
stage = Path(sys.argv[2]).read_text()
versions = {"hdl21": "stand-in", "sky130-hdl21": "stand-in", "ihp-hdl21": "stand-in"}
results = [{"stage": stage, "mends": ["stand-in answer"]} for job in request["jobs"]]
json.dump({"versions": versions, "results": results}, sys.stdout)
