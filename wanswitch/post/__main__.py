import importlib
import re
import sys

from . import PostError, failed


def main(argv):
    if not argv or not re.fullmatch(r"[a-z][a-z0-9_]*", argv[0]):
        print("usage: python -m wanswitch.post NAME [ARGS]", file=sys.stderr)
        return 2
    try:
        module = importlib.import_module(f"wanswitch.post.{argv[0]}")
    except ModuleNotFoundError as error:
        if error.name != f"wanswitch.post.{argv[0]}":
            raise
        print(f"wanswitch.post: no post-processing named {argv[0]}", file=sys.stderr)
        return 2

    # every failure must end the run with a non-zero code and failed figures
    try:
        return module.main(argv[1:]) or 0
    except PostError as error:
        failed(error.figures or getattr(module, "FIGURES", ()), str(error))
        return 1
    except Exception as error:
        failed(getattr(module, "FIGURES", ()), f"{type(error).__name__}: {error}")
        return 1


sys.exit(main(sys.argv[1:]))
