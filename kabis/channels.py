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


def available(folder=CHANNELS):
    return sorted(path.stem for path in Path(folder).glob("*.toml"))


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


def load(name, folder=CHANNELS):
    if not name or not name.isalnum():
        raise ChannelError(f"bad channel name {name!r}: letters and digits only, such as f2k")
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
    return channel


def name_for(f0_hz):
    """Channel name of a centre frequency: f2k for 2 kHz, f500 for 500 Hz."""
    if f0_hz >= 1e3 and float(f0_hz / 1e3).is_integer():
        return f"f{int(f0_hz / 1e3)}k"
    if float(f0_hz).is_integer():
        return f"f{int(f0_hz)}"
    raise InputError(f"--f0: {f0_hz:g} Hz has no channel name; use a whole number of Hz")


def matching(target, folder=CHANNELS, tolerance=1e-9):
    """The channel file that holds exactly the target's values."""
    channel = load(target.name, folder)
    for key in VALUES:
        given, held = getattr(target, key), getattr(channel, key)
        if abs(given - held) > tolerance * abs(held):
            raise InputError(f"channels/{target.name}.toml holds {key} = {held:g}, not {given:g}; "
                             "the channel file must hold what kabis size is given")
    return channel
