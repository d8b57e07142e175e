"""ngspice raw files."""

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(RuntimeError):
    """A raw file that is missing, cut short or not ngspice's."""


def read(path, names=None):
    """Traces of one ngspice raw file as numpy arrays, keyed by lower-case name.

    The sweep comes as 'time' or 'frequency'. Every name asked for must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")

    # spicelib reads the binary part lazily, so a cut file fails at get_wave
    traces = {}
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        for name in raw.get_trace_names():
            wave = np.asarray(raw.get_trace(name).get_wave(0))
            if name.lower() in ("time", "frequency"):
                wave = np.real(wave)
            traces[name.lower()] = wave
    except Exception as error:
        raise RawError(f"{path}: unreadable raw file ({error})") from error

    sweep = "time" if "time" in traces else "frequency" if "frequency" in traces else None
    if sweep is None:
        raise RawError(f"{path}: no time or frequency sweep")
    length = len(traces[sweep])
    if length < 1 or any(len(wave) != length for wave in traces.values()):
        raise RawError(f"{path}: traces of unequal length or none")
    if not np.all(np.isfinite(traces[sweep])):
        raise RawError(f"{path}: sweep holds non-finite values")

    for name in names or []:
        if name.lower() not in traces:
            raise RawError(f"{path}: no trace {name} (has {', '.join(sorted(traces))})")
    return traces
