# klayout -zz -r scripts/build_catalog.py [-rd out=build] [-rd cells="a b"]
import os
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__ if "__file__" in globals() else "scripts/x")))
sys.path.insert(0, os.environ.get("GANLAY_ROOT", root))

from ganlay import build  # noqa: E402

arguments = [globals().get("out", "build")] + globals().get("cells", "").split()
build.main(arguments)
