"""One simulation for several runs of a bench: the first run simulates, the others read.

The trim bench runs once for each supply and temperature point of its row's grid, and every run
starts with the same search at 27 C and 1.2 V. The first run at a corner simulates it in a folder
beside the run folders, named by a digest of every input of its decks; the others wait on that
folder's lock and then read its result, or its failure.
"""

import fcntl
import hashlib
import json
from pathlib import Path

RESULT = "result.json"
FAILED = "failed.txt"


class SharedError(RuntimeError):
    """A shared simulation that failed, or whose result cannot be read."""


def digest(header_text, files, extra=()):
    """Digest of a header's lines other than comments, each file's bytes and the extra items.

    signoff's header names its supply and temperature in a comment line, which the decks ignore.
    A missing file raises OSError.
    """
    hashed = hashlib.sha256()
    for line in header_text.splitlines():
        if line.strip() and not line.lstrip().startswith("*"):
            hashed.update(line.strip().encode() + b"\n")
    for path in files:
        hashed.update(b"\0file\0" + Path(path).read_bytes())
    for item in extra:
        hashed.update(b"\0item\0" + str(item).encode())
    return hashed.hexdigest()[:16]


def once(folder, compute):
    """(value, simulated): compute(folder)'s value, a JSON object, from the first caller only.

    Callers wait on the folder's lock, so one simulates while the rest sleep. A failure is kept
    beside the result and fails every later caller with its message.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result, failed = folder / RESULT, folder / FAILED
        if failed.exists():
            raise SharedError(f"the shared run in {folder} failed: {failed.read_text().strip()}")
        if result.exists():
            try:
                value = json.loads(result.read_text())
            except json.JSONDecodeError as error:
                raise SharedError(f"{result}: {error}") from error
            if not isinstance(value, dict):
                raise SharedError(f"{result}: not a JSON object")
            return value, False
        try:
            value = compute(folder)
        except BaseException as error:
            # SystemExit too: a stopped ngspice run ends the bench through sys.exit
            failed.write_text(f"{type(error).__name__}: {error}\n")
            raise
        result.write_text(json.dumps(value) + "\n")
        return value, True
