import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHANNELS = ROOT / "channels"

PREFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+))(?:[eE]([-+]?\d+))?([fpnumkMG]?)")
VALUES = ("f0_hz", "q", "cap_f")
EXAMPLES = {"--cap": "4p or 4e-12", "--q": "5, 0.7 or 1e1"}  # the others are frequencies

# RANGE OF KABIS SIZE
# Both ends are inside. The tolerance lets 8000f through as 8 pF, which the float product misses by 1 ulp.
RANGE = {
    "f0_hz": (1e3, 8e3, "kHz", 1e3),
    "q": (1.0, 10.0, "", 1.0),
    "cap_f": (2e-12, 8e-12, "pF", 1e-12),
}
RANGE_TOLERANCE = 1e-9
OPTIONS = {"f0_hz": "--f0", "q": "--q", "cap_f": "--cap"}


class InputError(ValueError):
    pass


class ChannelError(InputError):
    pass


@dataclass(frozen=True)
class Channel:
    name: str
    f0_hz: float
    q: float
    cap_f: float


def parse_number(text, name):
    """A positive finite number written as 2000, 2e3 or 2k. The SI prefixes f to G are case-sensitive (m is milli, M is mega)."""
    match = NUMBER.fullmatch(text.strip()) if isinstance(text, str) else None
    if match is None:
        examples = EXAMPLES.get(name.split()[0], "2k, 2000 or 2e3")
        raise InputError(f"{name}: {text!r} is not a number such as {examples}")
    mantissa, exponent, prefix = match.groups()
    value = float(f"{mantissa}e{exponent or 0}") * PREFIXES[prefix]
    if not math.isfinite(value):
        raise InputError(f"{name}: {text!r} is not finite")
    if value <= 0:
        raise InputError(f"{name}: {text!r} must be greater than zero")
    return value


def available(folder=None):
    return sorted(path.stem for path in Path(folder or CHANNELS).glob("*.toml"))


def range_text(key):
    low, high, unit, scale = RANGE[key]
    if not unit:
        return f"{low / scale:g} to {high / scale:g}"
    return f"{low / scale:g} {unit} to {high / scale:g} {unit}"


def in_range(key, value):
    low, high, _, _ = RANGE[key]
    return low * (1 - RANGE_TOLERANCE) <= value <= high * (1 + RANGE_TOLERANCE)


def shown(value):
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def positive_value(path, values, key):
    value = values[key]

    # TOML true is an int to Python, and would pass as 1.0
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ChannelError(f"{path}: {key} = {shown(value)} is not a number")
    if not math.isfinite(value):
        raise ChannelError(f"{path}: {key} = {shown(value)} is not finite")
    if value <= 0:
        raise ChannelError(f"{path}: {key} = {shown(value)} must be positive")
    return float(value)


def check_name(name):
    if not isinstance(name, str) or not name.isascii() or not name.isalnum():
        raise ChannelError(f"bad channel name {name!r}: letters and digits only, such as f2k")
    return name


def load(name, folder=None):
    check_name(name)
    folder = folder or CHANNELS
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise ChannelError(f"no channel file {path}; the channels are {', '.join(available(folder)) or 'none'}")
    try:
        values = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ChannelError(f"{path}: {error}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ChannelError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None
    missing = [key for key in VALUES if key not in values]
    if missing:
        raise ChannelError(f"{path}: missing {', '.join(missing)}")
    channel = Channel(name, *(positive_value(path, values, key) for key in VALUES))
    if values.get("name", name) != name:
        raise ChannelError(f"{path}: names channel {values['name']!r}, not {name!r}")
    for key in VALUES:
        if not in_range(key, getattr(channel, key)):
            raise ChannelError(f"{path}: {key} = {shown(values[key])} is outside the range of kabis size, {range_text(key)}")
    return channel


def name_for(f0_hz):
    """Channel name of a centre frequency: f2k for 2 kHz, f3500 for 3.5 kHz."""
    if f0_hz >= 1e3 and float(f0_hz / 1e3).is_integer():
        return f"f{int(f0_hz / 1e3)}k"
    if float(f0_hz).is_integer():
        return f"f{int(f0_hz)}"
    raise InputError(f"--f0: {f0_hz:g} Hz has no channel name of its own; give one with --name")


def target(f0_text, q_text, cap_text, name=None):
    """The channel that kabis size is asked for, each value inside the range and named by --name or by f0."""
    values = {}
    for key, text in zip(VALUES, (f0_text, q_text, cap_text)):
        option = OPTIONS[key]
        value = parse_number(text, option)
        if not in_range(key, value):
            raise InputError(f"{option}: {text.strip()} is outside the range of kabis size, {range_text(key)}")
        values[key] = value
    name = name_for(values["f0_hz"]) if name is None else check_name(name)
    return Channel(name, **values)


def described(channel):
    return f"f0 {channel.f0_hz:g} Hz, Q {channel.q:g}, C {channel.cap_f * 1e12:g} pF"


def holds(channel, target, tolerance=1e-9):
    return all(abs(getattr(target, key) - getattr(channel, key)) <= tolerance * abs(getattr(channel, key)) for key in VALUES)


def claim(target, folder=None):
    """The channel file's own channel when it holds the target, or the target itself when no file has its name.

    Returns the channel and whether its file is still to be written.
    """
    path = Path(folder or CHANNELS) / f"{target.name}.toml"
    if not path.exists():
        return target, True
    channel = load(target.name, folder)
    if not holds(channel, target):
        raise InputError(f"channels/{target.name}.toml holds another target ({described(channel)}); "
                         f"give this one ({described(target)}) another name with --name")
    return channel, False


def text_of(channel):
    return (f"name = {shown(channel.name)}\n"
            + "".join(f"{key} = {shown(float(getattr(channel, key)))}\n" for key in VALUES))


def write(channel, folder=None):
    """Write channels/NAME.toml for a new channel; a file that appeared meanwhile is never replaced."""
    path = Path(folder or CHANNELS) / f"{check_name(channel.name)}.toml"
    try:
        with open(path, "x") as stream:
            stream.write(text_of(channel))
    except FileExistsError:
        raise InputError(f"channels/{channel.name}.toml appeared while {channel.name} was sized; "
                         "run kabis size again") from None
    return path
