import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    line: int
    direction: str = None
    use: str = None


@dataclass
class Macro:
    name: str
    path: Path
    line: int
    macro_class: str = None
    foreign: str = None
    origin: tuple = None
    size: tuple = None
    symmetry: tuple = None
    site: str = None
    pins: list = field(default_factory=list)

    @property
    def pin_names(self):
        return [pin.name for pin in self.pins]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise LefError(f"{self.path}:{self.line}: MACRO {self.name} has no PIN {name}")


# KEYWORDS OF LEF 5.8
CLASSES = {
    "COVER": {"BUMP"},
    "RING": set(),
    "BLOCK": {"BLACKBOX", "SOFT"},
    "PAD": {"INPUT", "OUTPUT", "INOUT", "POWER", "SPACER", "AREAIO"},
    "CORE": {"FEEDTHRU", "TIEHIGH", "TIELOW", "SPACER", "ANTENNACELL", "WELLTAP"},
    "ENDCAP": {"PRE", "POST", "TOPLEFT", "TOPRIGHT", "BOTTOMLEFT", "BOTTOMRIGHT"},
}
DIRECTIONS = {("INPUT",), ("OUTPUT",), ("OUTPUT", "TRISTATE"), ("INOUT",), ("FEEDTHRU",)}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}
PIN_SHAPES = {"ABUTMENT", "RING", "FEEDTHRU"}
SYMMETRIES = {"X", "Y", "R90"}
ORIENTATIONS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
ANTENNA_FIGURES = {
    "ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA",
    "ANTENNAPARTIALCUTAREA", "ANTENNAMAXAREACAR", "ANTENNAMAXSIDEAREACAR", "ANTENNAMAXCUTCAR",
}
ANTENNA_MODELS = {"OXIDE1", "OXIDE2", "OXIDE3", "OXIDE4"}

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_QUOTED = re.compile(r'"[^"]*"')


def _is_number(word):
    return _NUMBER.fullmatch(word) is not None


def _numbers(words):
    if not words or not all(_is_number(word) for word in words):
        return None
    return tuple(Decimal(word) for word in words)


# HEADER VALUES
# Each parser takes the words between the keyword and ';' and returns None when they do not fit.

def _class(words):
    if not words or words[0] not in CLASSES:
        return None
    if len(words) == 1 or (len(words) == 2 and words[1] in CLASSES[words[0]]):
        return " ".join(words)
    return None


def _foreign(words):
    if len(words) == 1:
        return words[0]
    if len(words) in (3, 4) and _numbers(words[1:3]) and (len(words) == 3 or words[3] in ORIENTATIONS):
        return words[0]
    return None


def _origin(words):
    return _numbers(words) if len(words) == 2 else None


def _size(words):
    if len(words) == 3 and words[1] == "BY":
        return _numbers([words[0], words[2]])
    return None


def _symmetry(words):
    if words and len(set(words)) == len(words) and set(words) <= SYMMETRIES:
        return tuple(words)
    return None


def _site(words):
    return words[0] if len(words) == 1 else None


_MACRO_STATEMENTS = {
    "CLASS": ("macro_class", _class),
    "FOREIGN": ("foreign", _foreign),
    "ORIGIN": ("origin", _origin),
    "SIZE": ("size", _size),
    "SYMMETRY": ("symmetry", _symmetry),
    "SITE": ("site", _site),
}


def _direction(words):
    return " ".join(words) if tuple(words) in DIRECTIONS else None


def _use(words):
    return words[0] if len(words) == 1 and words[0] in USES else None


_PIN_STATEMENTS = {
    "DIRECTION": ("direction", _direction),
    "USE": ("use", _use),
}


# READER

class _Reader:
    def __init__(self, path):
        self.path = path
        self.macros = {}
        self.macro = None
        self.pin = None
        self.block = None
        self.layer = None
        self.ended = False
        self.line = 0
        self.text = ""

    def fail(self, message):
        raise LefError(f"{self.path}:{self.line}: {message}")

    def unparsed(self):
        self.fail(f"unparsed line: {self.text}")

    def take(self, number, raw):
        self.line = number
        self.text = raw.strip()
        tokens = raw.split("#", 1)[0].split()
        if not tokens:
            return
        if self.ended:
            self.fail(f"text after END LIBRARY: {self.text}")
        if self.block:
            self.geometry(tokens)
        elif self.pin:
            self.pin_statement(tokens)
        elif self.macro:
            self.macro_statement(tokens)
        else:
            self.library_statement(tokens)

    def words(self, tokens):
        """Words of a statement between its keyword and its closing ';', or None if it has no ';'."""
        if len(tokens) < 2 or tokens[-1] != ";":
            return None
        return tokens[1:-1]

    # LIBRARY LEVEL
    def library_statement(self, tokens):
        keyword = tokens[0]
        words = self.words(tokens)
        if keyword == "MACRO" and len(tokens) == 2:
            if tokens[1] in self.macros:
                self.fail(f"second MACRO {tokens[1]}")
            self.macro = Macro(tokens[1], self.path, self.line)
        elif tokens == ["END", "LIBRARY"]:
            self.ended = True
        elif keyword == "VERSION" and words and len(words) == 1 and _is_number(words[0]):
            return
        elif keyword in ("NAMESCASESENSITIVE", "NOWIREEXTENSIONATPIN") and words in (["ON"], ["OFF"]):
            return
        elif keyword in ("BUSBITCHARS", "DIVIDERCHAR") and words and len(words) == 1 and _QUOTED.fullmatch(words[0]):
            return
        else:
            self.unparsed()

    # MACRO LEVEL
    def macro_statement(self, tokens):
        keyword = tokens[0]
        words = self.words(tokens)
        if keyword == "PIN" and len(tokens) == 2:
            if tokens[1] in self.macro.pin_names:
                self.fail(f"second PIN {tokens[1]} in MACRO {self.macro.name}")
            self.pin = Pin(tokens[1], self.line)
            self.macro.pins.append(self.pin)
        elif tokens == ["OBS"]:
            self.open_block("OBS")
        elif keyword == "END" and len(tokens) == 2:
            if tokens[1] != self.macro.name:
                self.fail(f"END {tokens[1]} inside MACRO {self.macro.name}")
            if self.macro.size is None:
                raise LefError(f"{self.path}:{self.macro.line}: MACRO {self.macro.name} has no SIZE")
            self.macros[self.macro.name] = self.macro
            self.macro = None
        elif keyword in _MACRO_STATEMENTS and words is not None:
            self.store(self.macro, keyword, _MACRO_STATEMENTS[keyword], words)
        else:
            self.unparsed()

    def store(self, target, keyword, statement, words):
        attribute, parse = statement
        value = parse(words)
        if value is None:
            self.unparsed()
        if getattr(target, attribute) is not None:
            self.fail(f"second {keyword} in {target.name}")
        setattr(target, attribute, value)

    # PIN LEVEL
    def pin_statement(self, tokens):
        keyword = tokens[0]
        words = self.words(tokens)
        if tokens == ["PORT"]:
            self.open_block("PORT")
        elif keyword == "END" and len(tokens) == 2:
            if tokens[1] != self.pin.name:
                self.fail(f"END {tokens[1]} inside PIN {self.pin.name}")
            self.pin = None
        elif words is None:
            self.unparsed()
        elif keyword in _PIN_STATEMENTS:
            self.store(self.pin, keyword, _PIN_STATEMENTS[keyword], words)
        elif keyword == "SHAPE" and len(words) == 1 and words[0] in PIN_SHAPES:
            return
        elif keyword in ANTENNA_FIGURES and self.antenna_figure(words):
            return
        elif keyword == "ANTENNAMODEL" and len(words) == 1 and words[0] in ANTENNA_MODELS:
            return
        else:
            self.unparsed()

    def antenna_figure(self, words):
        if len(words) == 1:
            return _is_number(words[0])
        return len(words) == 3 and _is_number(words[0]) and words[1] == "LAYER"

    # PORT AND OBS GEOMETRY
    # Geometry is read for its form only and then dropped; the shapes themselves come through klayout.db.
    def open_block(self, kind):
        self.block = kind
        self.layer = None

    def geometry(self, tokens):
        keyword = tokens[0]
        words = self.words(tokens)
        if tokens == ["END"]:
            self.block = None
        elif words is None:
            self.unparsed()
        elif keyword == "LAYER" and self.layer_options(words):
            self.layer = words[0]
        elif keyword == "WIDTH" and len(words) == 1 and _is_number(words[0]):
            return
        elif keyword == "CLASS" and self.block == "PORT" and words in (["CORE"], ["BUMP"], ["NONE"]):
            return
        elif keyword in ("RECT", "POLYGON", "PATH", "VIA"):
            self.shape(keyword, words)
        else:
            self.unparsed()

    def layer_options(self, words):
        if not words:
            return False
        options = words[1:]
        if options[:1] == ["EXCEPTPGNET"]:
            options = options[1:]
        return not options or (len(options) == 2 and options[0] in ("SPACING", "DESIGNRULEWIDTH")
                               and _is_number(options[1]))

    def shape(self, keyword, words):
        if words[:1] == ["MASK"]:
            if len(words) < 2 or not words[1].isdigit():
                self.unparsed()
            words = words[2:]
        if keyword == "VIA":
            if len(words) != 3 or _numbers(words[:2]) is None:
                self.unparsed()
            return
        if self.layer is None:
            self.fail(f"{keyword} before any LAYER in {self.block}")
        counts = {"RECT": lambda n: n == 4, "POLYGON": lambda n: n >= 6 and n % 2 == 0,
                  "PATH": lambda n: n >= 2 and n % 2 == 0}
        if not counts[keyword](len(words)) or _numbers(words) is None:
            self.unparsed()

    def finish(self):
        if self.block:
            self.fail(f"file ends inside {self.block}")
        if self.pin:
            self.fail(f"file ends inside PIN {self.pin.name} of MACRO {self.macro.name}")
        if self.macro:
            self.fail(f"file ends inside MACRO {self.macro.name} opened at line {self.macro.line}")
        if not self.ended:
            self.fail("file ends without END LIBRARY")
        if not self.macros:
            raise LefError(f"{self.path}: no MACRO")
        return self.macros


def read_macros(path):
    """MACRO headers of a LEF file by name, in file order."""
    path = Path(path)
    if path.is_dir():
        raise LefError(f"{path}: a folder, not a LEF file")
    if not path.is_file():
        raise LefError(f"{path}: no such LEF file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise LefError(f"{path}: not a text file ({error.reason})") from None
    reader = _Reader(path)
    for number, raw in enumerate(lines, 1):
        reader.take(number, raw)
    reader.line = len(lines)
    return reader.finish()


def read_macro(path, name):
    macros = read_macros(path)
    if name not in macros:
        raise LefError(f"{path}: no MACRO {name}")
    return macros[name]
