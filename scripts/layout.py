"""KLayout entry point for block layouts"""
import importlib
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def main(block, design, out, options):
    start = time.time()
    print(f"layout: {block} from {design}")
    values = json.loads(Path(design).read_text())
    module = importlib.import_module(f"blocks.{block}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    module.layout(values, out, **options)
    print(f"layout: done in {time.time() - start:.1f} s")


# read the -rd variables that KLayout sets as globals
missing = [name for name in ("block", "design", "out") if name not in globals()]
if missing:
    raise SystemExit(f"layout: give -rd {' -rd '.join(name + '=...' for name in missing)}")
options = {name: globals()[name] for name in ("caps", "pattern") if name in globals()}
main(globals()["block"], globals()["design"], globals()["out"], options)
