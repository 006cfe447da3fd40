"""python -m wanswitch.rundir FOLDER COMMAND: runs the shell COMMAND into a new folder, named by
$RUN, and puts that folder in FOLDER's place only when COMMAND succeeds.

signoff sim --out empties its folder before it reads the corner, so make never hands it the
folder of the last good run. A failed run is kept as FOLDER.failed for its logs.
"""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path


def replace(new, folder):
    folder = Path(folder)
    old = None
    if folder.exists():
        old = Path(tempfile.mkdtemp(prefix=f"{folder.name}.", suffix=".old", dir=folder.parent))
        old.rmdir()
        folder.rename(old)
    Path(new).rename(folder)
    if old is not None:
        shutil.rmtree(old)


def run(folder, command):
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    new = Path(tempfile.mkdtemp(prefix=f"{folder.name}.", suffix=".new", dir=folder.parent))
    try:
        status = subprocess.run(["/bin/sh", "-c", command], env=dict(os.environ, RUN=str(new))).returncode
    except KeyboardInterrupt:
        status = 130

    if status == 0 and not new.is_dir():
        print(f"the run left no folder {new}", file=sys.stderr)
        status = 1
    if status == 0:
        replace(new, folder)
        print(f"results in {folder}")
        return 0

    failed = folder.with_name(f"{folder.name}.failed")
    shutil.rmtree(failed, ignore_errors=True)
    if new.is_dir():
        new.rename(failed)
    else:
        failed.mkdir()
    kept = f"the last good results in {folder} are kept" if folder.exists() else f"{folder} was not written"
    print(f"the run failed (exit {status}); {kept}, and this run is in {failed}", file=sys.stderr)
    return status if 0 < status < 256 else 1


def main(argv):
    if len(argv) != 2 or not argv[0] or not argv[1].strip():
        print("usage: python -m wanswitch.rundir FOLDER COMMAND", file=sys.stderr)
        return 2
    return run(argv[0], argv[1])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
