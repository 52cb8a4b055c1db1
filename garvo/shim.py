import re

# REGISTER MAP (doc/registers.rst)
WRITABLE = frozenset({0x00, 0x02, 0x03, 0x04, 0x08, 0x09, 0x0A, 0x0B})
READ_ONLY = frozenset({0x01, 0x05, 0x06, 0x10, 0x11, 0x12, 0x13})
READABLE = WRITABLE | READ_ONLY

_REQUEST = re.compile(r"(read) 0x([0-9a-fA-F]{1,2})|(write) 0x([0-9a-fA-F]{1,2}) 0x([0-9a-fA-F]{1,4})")


class ShimError(ValueError):
    """A request line that the protocol does not allow."""


def parse_request(line):
    """(kind, address, value) of "read 0x05\n" or "write 0x04 0x001f\n"; value is None for a read.

    The reply is "ok 0x0025" to a read, "ok" to a write and "error" for a bus error.
    """
    if isinstance(line, bytes):
        try:
            line = line.decode("ascii")
        except UnicodeDecodeError as error:
            raise ShimError(f"request not ASCII: {line!r}") from error
    if not line.endswith("\n"):
        raise ShimError(f"request without a line end: {line!r}")
    match = _REQUEST.fullmatch(line[:-1])
    if match is None:
        raise ShimError(f"garbled request: {line!r}")
    if match.group(1):
        return "read", int(match.group(2), 16), None
    return "write", int(match.group(4), 16), int(match.group(5), 16)


def mapped(kind, address):
    """True when the register map allows this access."""
    if kind == "read":
        return address in READABLE
    if kind == "write":
        return address in WRITABLE
    raise ShimError(f"no access kind {kind!r}")


def read_reply(value):
    if not 0 <= value <= 0xFFFF:
        raise ShimError(f"register value {value} is not 16 bits")
    return f"ok 0x{value:04x}\n"


WRITE_REPLY = "ok\n"
BUS_ERROR_REPLY = "error\n"
