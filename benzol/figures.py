"""name = value files that the benches write for their measurement scripts."""
import math
from pathlib import Path


def read(path, deck):
    """Every line name = value, every value a finite number; the file must be there."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the {deck} deck did not finish")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, sep, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not sep or not math.isfinite(value):
            raise ValueError(f"{path}:{number}: expected name = number, got {line!r}")
        values[name.strip()] = value
    return values
