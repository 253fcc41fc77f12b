#------------------------------------------------------------------------------
# raw.py  -  reader for ngspice raw files, binary and ASCII
#------------------------------------------------------------------------------
"""Reader for ngspice raw files, binary ("Binary:") and ASCII ("Values:")."""

import re

import numpy as np

__all__ = ["RawError", "Plot", "read_raw"]

# Header fields every ngspice plot carries; a plot missing one is refused.
REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")

# A number as ngspice prints it; Python's float() would also take "nan",
# "inf" and "1_0", which are not numbers in a raw file.
_NUM = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?\Z")


class RawError(ValueError):
    """A raw file that is truncated, malformed or not of a supported kind."""


class Plot:
    """One plot of a raw file.

    title, plotname, flags ('real' or 'complex'), names (vector names in file
    order, lower-case), types (name -> ngspice type, e.g. 'voltage'),
    vectors (name -> numpy array; complex128 in a complex plot, else float64),
    header (every header field, keys lower-case), npoints.
    """

    def __init__(self, title, plotname, flags, names, types, vectors, header):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.types = types
        self.vectors = vectors
        self.header = header
        self.npoints = len(vectors[names[0]]) if names else 0

    @property
    def scale(self):
        """The plot's scale, its first vector (time, frequency, the DC sweep)."""
        return self.vectors[self.names[0]]

    def find(self, name):
        """The stored name matching `name`, or None.

        Case-insensitive. An exact match wins; otherwise a bare node name
        'out' finds 'v(out)', then 'i(out)' (ngspice writes a vector made by
        'let' from a current as i(name)), 'v(out)' finds 'out', and 'i(vdd)'
        finds ngspice's older 'vdd#branch'.
        """
        key = name.strip().lower()
        tries = [key]
        m = re.fullmatch(r"([vi])\((.+)\)", key)
        if m is None:
            tries.append("v(%s)" % key)
            tries.append("i(%s)" % key)
        elif m.group(1) == "v":
            tries.append(m.group(2))
        else:
            tries.append("%s#branch" % m.group(2))
        for k in tries:
            if k in self.vectors:
                return k
        return None

    def __contains__(self, name):
        return self.find(name) is not None

    def get(self, name):
        """The vector called `name` (see find); RawError naming it if absent."""
        k = self.find(name)
        if k is None:
            raise RawError(
                "plot '%s' has no vector '%s' (has: %s)"
                % (self.plotname, name, ", ".join(self.names))
            )
        return self.vectors[k]

    def __repr__(self):
        return "Plot(%r, %s, %d vectors x %d points)" % (
            self.plotname, self.flags, len(self.names), self.npoints)


def read_raw(path, allow_nonfinite=False):
    """Read every plot of the ngspice raw file at `path`; a list of Plot.

    Refuses rather than guesses: an empty file, a missing header field, a bad
    variable table, fewer points than "No. Points", a partial record, a
    non-numeric value or trailing bytes that are not a further plot raise
    RawError; so do NaN and infinite values unless allow_nonfinite (a diverged
    simulation must not reach a measurement as a number).  A cut exactly at
    the end of a plot leaves a shorter but well-formed file: callers check
    that the plots they need are there (kavs.post does).
    """
    with open(path, "rb") as fh:
        data = fh.read()
    if not data.strip():
        raise RawError("%s: empty file" % path)
    plots = []
    pos = 0
    while pos < len(data):
        try:
            plot, pos = _read_plot(data, pos, allow_nonfinite)
        except RawError as e:
            raise RawError("%s: plot %d: %s" % (path, len(plots) + 1, e)) from None
        plots.append(plot)
        # Between plots (and at the end) only blank lines may stand.
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
        if pos < len(data) and not data.startswith(b"Title:", pos):
            raise RawError("%s: unexpected bytes after plot %d at offset %d"
                           % (path, len(plots), pos))
    return plots


def _line(data, pos):
    """The text line starting at pos (without its newline) and the next pos."""
    end = data.find(b"\n", pos)
    if end < 0:
        raise RawError("header line without newline at offset %d (truncated)" % pos)
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(data, pos, allow_nonfinite):
    """One plot from pos: a header of "Key: value" lines, a "Variables:" table
    of `index name type [params]` lines, then the data; the Plot and the next
    pos.  ngspice appends a plot per `write` when `set appendwrite` is on."""
    header = {}
    while True:
        if pos >= len(data):
            raise RawError("file ends inside the header (truncated)")
        text, pos = _line(data, pos)
        if not text.strip():
            continue
        key, sep, value = text.partition(":")
        if not sep:
            raise RawError("header line is not 'Key: value': %r" % text)
        key = key.strip().lower()
        if key == "variables":
            if value.strip():
                raise RawError("text after 'Variables:': %r" % value)
            break
        if key in ("binary", "values"):
            raise RawError("data starts before the 'Variables:' table")
        if key in header:
            raise RawError("header field '%s' given twice" % key)
        header[key] = value.strip()
    missing = [k for k in REQUIRED if k not in header]
    if missing:
        raise RawError("header lacks %s" % ", ".join("'%s'" % k for k in missing))

    flags = header["flags"].lower().split()
    if not flags or flags[0] not in ("real", "complex"):
        raise RawError("unsupported Flags: %r" % header["flags"])
    is_complex = flags[0] == "complex"
    nvars = _count(header, "no. variables")
    npoints = _count(header, "no. points")
    if nvars < 1:
        raise RawError("No. Variables is %d" % nvars)

    names, types = [], {}
    for k in range(nvars):
        if pos >= len(data):
            raise RawError("file ends inside the variable table (truncated)")
        text, pos = _line(data, pos)
        f = text.split()
        if len(f) < 3 or f[0] != str(k):
            raise RawError("variable %d: malformed line %r" % (k, text))
        name = f[1].lower()
        if name in types:
            raise RawError("vector name '%s' given twice" % name)
        names.append(name)
        types[name] = f[2].lower()

    if pos >= len(data):
        raise RawError("file ends before the data (truncated)")
    text, pos = _line(data, pos)
    kind = text.strip().lower()
    if kind == "binary:":
        arr, pos = _binary(data, pos, nvars, npoints, is_complex)
    elif kind == "values:":
        arr, pos = _ascii(data, pos, nvars, npoints, is_complex)
    else:
        raise RawError("expected 'Binary:' or 'Values:' after %d variables, got %r"
                       % (nvars, text))

    if not allow_nonfinite:
        bad = ~np.isfinite(arr)
        if bad.any():
            p, v = np.argwhere(bad)[0]
            raise RawError("vector '%s' is not finite at point %d" % (names[v], p))
    vectors = {n: arr[:, k].copy() for k, n in enumerate(names)}
    return Plot(header["title"], header["plotname"], flags[0], names, types,
                vectors, header), pos


def _count(header, key):
    text = header[key]
    if not re.fullmatch(r"\d+", text):
        raise RawError("%s is not a count: %r" % (key, text))
    return int(text)


def _binary(data, pos, nvars, npoints, is_complex):
    """Little-endian doubles, point by point; a complex value is (re, im)."""
    width = 16 if is_complex else 8
    need = npoints * nvars * width
    have = len(data) - pos
    if have < need:
        raise RawError("binary data holds %d bytes, %d points x %d vectors need %d "
                       "(truncated)" % (have, npoints, nvars, need))
    flat = np.frombuffer(data, dtype="<f8", count=need // 8, offset=pos)
    if is_complex:
        arr = (flat[0::2] + 1j * flat[1::2]).reshape(npoints, nvars)
    else:
        arr = flat.reshape(npoints, nvars).astype(np.float64)
    return arr, pos + need


def _ascii(data, pos, nvars, npoints, is_complex):
    """Per point: its index, then one value per vector, whitespace-separated."""
    dtype = np.complex128 if is_complex else np.float64
    arr = np.empty((npoints, nvars), dtype=dtype)
    p, k = 0, -1          # point being read; k = -1 awaits its index
    while p < npoints:
        if pos >= len(data):
            raise RawError("data ends %s point %d of %d (truncated)"
                           % ("inside" if k >= 0 else "before", p, npoints))
        end = data.find(b"\n", pos)
        if end < 0:
            # A last line with no newline may be a number cut short.
            raise RawError("last data line has no newline (truncated)")
        text = data[pos:end].decode("latin-1")
        if text.startswith("Title:"):
            raise RawError("next plot starts %s point %d of %d (truncated)"
                           % ("inside" if k >= 0 else "before", p, npoints))
        pos = end + 1
        for tok in text.split():
            if p >= npoints:
                raise RawError("more values than %d points" % npoints)
            if k < 0:
                if tok != str(p):
                    raise RawError("expected point index %d, got %r" % (p, tok))
                k = 0
                continue
            arr[p, k] = _value(tok, is_complex, p)
            k += 1
            if k == nvars:
                p, k = p + 1, -1
    return arr, pos


def _value(tok, is_complex, p):
    parts = tok.split(",")
    if len(parts) != (2 if is_complex else 1) or not all(_NUM.match(s) for s in parts):
        raise RawError("point %d: not a %s number: %r"
                       % (p, "complex" if is_complex else "real", tok))
    if is_complex:
        return complex(float(parts[0]), float(parts[1]))
    return float(parts[0])
