"""ngspice in batch mode, for the command benches."""
import subprocess
from pathlib import Path

# words in a log that void a run
BAD = ("aborted", "Timestep too small", "fatal", "Error on line")


def run(deck, workdir, timeout, error, bad=BAD):
    """Runs `ngspice -b` on deck in workdir, its output in the deck's .log, and returns the log's
    text; a time-out, a non-zero exit or any word of bad in the log raises error."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as f:
            rc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=f, stderr=subprocess.STDOUT,
                                timeout=timeout).returncode
    except subprocess.TimeoutExpired:
        raise error(f"{deck.name}: ngspice ran past {timeout} s") from None
    text = log.read_text(errors="replace")
    if rc != 0:
        raise error(f"{deck.name}: ngspice exit code {rc}; see {log}")
    for word in bad:
        if word in text:
            raise error(f"{deck.name}: '{word}' in {log}")
    return text
