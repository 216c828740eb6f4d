# klayout -zz -r scripts/draw.py -rd seed=N -rd count=N [-rd out=build/draw]
import os
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__ if "__file__" in globals() else "scripts/x")))
sys.path.insert(0, os.environ.get("GANLAY_ROOT", root))

from ganlay import draw  # noqa: E402

if "seed" not in globals() or "count" not in globals():
    sys.exit("give -rd seed=N -rd count=N")
draw.main(int(seed), int(count), globals().get("out", "build/draw"))  # noqa: F821
