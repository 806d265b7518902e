# ---------------------------------------------------------------------------
# libparse.py : Liberty files parsed into group trees
# ---------------------------------------------------------------------------

import hashlib
from collections import OrderedDict
from pathlib import Path

# Parsed libraries kept in this process, by the size of their files. A tree takes
# about five times its file, so 16 MB holds nine full cell libraries in about 80 MB.
CACHE_BYTES   = 16 * 2**20
CACHE_ENTRIES = 256

_cache = OrderedDict()


class LibraryError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading and caching
# ---------------------------------------------------------------------------

def read_library(path, error=LibraryError):
    """The library group of a Liberty file, shared between callers, so never changed.

    Failures raise error with one line that names the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"Liberty {path} does not exist")
    resolved = path.resolve()
    try:
        status = resolved.stat()
        data = resolved.read_bytes()
    except OSError as failure:
        raise error(f"Liberty {path} cannot be read: {failure.strerror}") from None

    # A rewrite of the same size inside one tick of the file clock keeps its
    # mtime, so the content digest decides whether a cached tree still holds.
    key = (resolved, status.st_size, status.st_mtime_ns)
    digest = hashlib.sha256(data).digest()
    cached = _cache.get(key)
    if cached and cached[0] == digest:
        _cache.move_to_end(key)
        return cached[1]

    library = _parse(path, data, error)
    _cache[key] = (digest, library)
    while len(_cache) > 1 and (len(_cache) > CACHE_ENTRIES
                               or sum(size for _, size, _ in _cache) > CACHE_BYTES):
        _cache.popitem(last=False)
    return library


def _parse(path, data, error):
    # liberty imports sympy, which takes about 1 s, so it is loaded on first use
    from liberty.parser import ExceptionWithLineNum, parse_liberty

    try:
        text = data.decode()
    except UnicodeDecodeError as failure:
        raise error(f"Liberty {path} is not text: byte {failure.start} cannot be decoded") from None
    if not text.strip():
        raise error(f"Liberty {path} is empty")
    try:
        library = parse_liberty(text)
    except ExceptionWithLineNum as failure:
        # the parser counts lines from 0 and positions from 1
        raise error(f"{path}:{failure.line_num + 1}:{failure.char_num}: "
                    f"Liberty does not parse, {_cause(failure.e)}") from None
    except Exception as failure:
        raise error(f"{path}: Liberty does not parse, {failure}") from None
    if library.group_name != "library":
        raise error(f"{path}: the top group is {library.group_name}, not library")
    return library


def _cause(failure):
    expected = getattr(failure, "expected", None)
    if expected is not None:
        if isinstance(expected, list):
            expected = "'" + "".join(expected) + "'"
        actual = failure.actual
        if actual is None:
            return "the file ends inside an unclosed group or statement"
        if isinstance(actual, list):
            actual = "".join(actual)
        return f"'{actual}' stands where {expected} is expected"
    return f"{type(failure).__name__} {failure}".strip()


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

# value types are told apart by class name, so that this module loads without the parser
def quoted(value):
    return type(value).__name__ == "EscapedString"


def _with_unit(value):
    return type(value).__name__ == "WithUnit"


def text(value):
    """A simple value as written, without its quotes."""
    if quoted(value):
        return value.value
    if isinstance(value, (int, float)):
        return repr(value)
    if _with_unit(value):
        number = int(value.value) if float(value.value).is_integer() else value.value
        return f"{repr(number)}{value.unit}"
    if type(value).__name__ == "ArithExpression":
        return value.value
    return str(value)


def liberty_text(value):
    """A value in Liberty syntax: quoted strings quoted, a complex value in parentheses."""
    if isinstance(value, list):
        return "(" + ", ".join(liberty_text(item) for item in value) + ")"
    if quoted(value):
        return f'"{value.value}"'
    return text(value)


def statement(name, value, indent):
    separator = " " if isinstance(value, list) else " : "
    return f"{' ' * indent}{name}{separator}{liberty_text(value)};"


def number(value):
    """The float of a bare number; None for any other value."""
    if isinstance(value, (int, float)):
        return float(value)
    if isinstance(value, str):
        try:
            return float(value)
        except ValueError:
            return None
    return None


def any_number(value):
    """The float of a number that stands bare, quoted or with a unit; None for any other value."""
    if _with_unit(value):
        return float(value.value)
    return number(value.value if quoted(value) else value)


def garbled_number(value, unit_allowed=False):
    """A bare value that begins as a number and does not read as one (0..003, 12.7x where
    no unit may stand)."""
    if _with_unit(value):
        return not unit_allowed
    if not isinstance(value, str) or quoted(value) or not value:
        return False
    return value[0] in "0123456789+-." and number(value) is None


def name(argument):
    """A group argument as a name, quotes removed."""
    return text(argument)


def fields(row):
    """The comma-separated fields of one quoted table row, continuation lines joined."""
    return row.value.replace("\\\r\n", " ").replace("\\\n", " ").split(",")


def split_unit(value):
    """(number text, unit) of a value such as "1ns" or 1ns."""
    if _with_unit(value):
        return repr(value.value), value.unit
    written = text(value).strip()
    cut = len(written)
    while cut > 0 and written[cut - 1].isalpha():
        cut -= 1
    return written[:cut].strip(), written[cut:]


def label(group):
    """A group as a place in a message, such as cell (sg13g2_inv_1)."""
    if group.group_name == "timing":
        parts = [f"{key} {text(value)}" for key in ("related_pin", "when")
                 for value in group.get_attributes(key)]
        return f"timing ({', '.join(parts)})"
    return f"{group.group_name} ({', '.join(name(argument) for argument in group.args)})"
