import importlib.metadata
import logging
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from pyibisami.ibis import parser
from pyibisami.ibis.parser import parse_ibis_file

GENERATOR = "scripts/ibis_reading.py"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TABLES = {"pulldown", "pullup", "gnd_clamp", "power_clamp"}
RANGES = {"voltage_range", "temperature_range", "pulldown_reference", "pullup_reference",
          "gnd_clamp_reference", "power_clamp_reference"}


@dataclass
class Section:
    keyword: str
    argument: str
    line: int
    body: list = field(default_factory=list)

    @property
    def name(self):
        return "_".join(self.keyword.split()).lower()


@dataclass
class Reading:
    compared: list = field(default_factory=list)
    skipped: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    def compare(self, keyword, where, ours, theirs):
        """Records one comparison of values as we read them and as pyibis-ami read them."""
        ours, theirs = flat(ours), flat(theirs)
        equal = ours == theirs
        self.compared.append((keyword, where, len(ours), equal))
        if not equal:
            pairs = [(a, b) for a, b in zip(ours, theirs) if a != b][:3]
            self.failures.append(f"{keyword} of {where}: ours {len(ours)} values, pyibis-ami {len(theirs)}, "
                                 f"first differences {pairs}")


def flat(value):
    if isinstance(value, (list, tuple)):
        return [item for part in value for item in flat(part)]
    return [value]


def number(text, section):
    if not re.fullmatch(NUMBER, text):
        raise ValueError(f"line {section.line}: {text!r} below [{section.keyword}] is not a number we read")
    return float(text)


def sections(text):
    """Each keyword with its argument and the lines below it, comments left out."""
    found = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("|"):
            continue
        keyword = re.fullmatch(r"\[([^\]]+)\](.*)", line)
        if keyword:
            found.append(Section(keyword[1], keyword[2].strip(), line_number))
        elif line.strip():
            if not found:
                raise ValueError(f"line {line_number}: text before the first keyword")
            found[-1].body.append((line_number, line))
    return found


def parameters(section):
    """The subparameter lines below a keyword as name and value: a number after =, three
    numbers, or a word."""
    values = {}
    for line_number, line in section.body:
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            values[words[0]] = number(words[2], section)
        elif len(words) == 4:
            values[words[0]] = [number(word, section) for word in words[1:]]
        elif len(words) == 2:
            values[words[0]] = words[1]
        else:
            raise ValueError(f"line {line_number}: unparsed line below [{section.keyword}]: {line}")
    return values


def table(section):
    rows = []
    for line_number, line in section.body:
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"line {line_number}: unparsed row of [{section.keyword}]: {line}")
        rows.append([number(word, section) for word in words])
    return rows


def ramp(section):
    values = {}
    for line_number, line in section.body:
        words = line.split()
        if words[:1] in (["dV/dt_r"], ["dV/dt_f"]) and len(words) == 4:
            ratios = []
            for word in words[1:]:
                rise, _, time = word.partition("/")
                ratios.append(number(rise, section) / number(time, section))
            values["rising" if words[0].endswith("r") else "falling"] = ratios
        elif len(words) == 3 and words[:2] == ["R_load", "="]:
            values["load"] = number(words[2], section)
        else:
            raise ValueError(f"line {line_number}: unparsed line below [Ramp]: {line}")
    return values


def skipped_by_pyibis_ami(name, level):
    """Whether pyibis-ami's parser passes over a keyword at this level of the file unread."""
    if level == "model":
        return parser.Model_keywords.get(name, parser.skip_keyword) is parser.skip_keyword
    if level == "component":
        return parser.Component_keywords.get(name, parser.skip_keyword) is parser.skip_keyword
    return parser.IBIS_kywrd_parsers.get(name, parser.skip_keyword) is parser.skip_keyword


def everything_skipped():
    """The keywords that pyibis-ami's parser names and passes over, at each level."""
    levels = [("file", parser.IBIS_kywrd_parsers), ("[Component]", parser.Component_keywords),
              ("[Model]", parser.Model_keywords)]
    return [(level, sorted(name for name, read in keywords.items() if read is parser.skip_keyword))
            for level, keywords in levels]


def compare_model(reading, section, keywords, model):
    where = f"[Model] {section.argument}"

    # pyibis-ami keeps a model's parsed subparameters and keywords in _subDict, which is why
    # .ci/run pins its version.
    theirs = model._subDict
    for name, value in parameters(section).items():
        reading.compare(name, where, value, theirs.get(name.lower()))

    for below in keywords:
        name = below.name
        if skipped_by_pyibis_ami(name, "model"):
            reading.skipped.append((f"[{below.keyword}]", where))
        elif name in TABLES:
            reading.compare(f"[{below.keyword}]", where, table(below), theirs.get(name))
        elif name in RANGES:
            words = below.argument.split()
            reading.compare(f"[{below.keyword}]", where, [number(word, below) for word in words], theirs.get(name))
        elif name == "ramp":
            ours = ramp(below)
            read = theirs.get("ramp") or {}
            for part in ("rising", "falling", "load"):
                reading.compare(f"[Ramp] {part}", where, ours.get(part), read.get(part))
        else:
            reading.failures.append(f"line {below.line}: pyibis-ami reads [{below.keyword}], which we do not compare")


def compare(text, data):
    reading = Reading()
    found = sections(text)
    models = data["models"]
    components = data["components"]

    level = "file"
    component = None
    index = 0
    while index < len(found):
        section = found[index]
        name = section.name
        index += 1
        if name == "end":
            break
        if name == "model":
            keywords = []
            while index < len(found) and found[index].name not in ("model", "end"):
                keywords.append(found[index])
                index += 1
            if section.argument not in models:
                reading.failures.append(f"line {section.line}: pyibis-ami holds no [Model] {section.argument}")
                continue
            compare_model(reading, section, keywords, models[section.argument])
            continue
        if name == "component":
            level = "component"
            component = components.get(section.argument)
            reading.compare("[Component]", "file", section.argument, section.argument if component else None)
            continue

        where = "[Component]" if level == "component" else "file"
        if skipped_by_pyibis_ami(name, level):
            reading.skipped.append((f"[{section.keyword}]", where))
        elif name == "ibis_ver":
            reading.compare("[IBIS Ver]", where, number(section.argument, section), data.get("ibis_ver"))
        elif name in ("file_name", "file_rev", "date"):
            reading.compare(f"[{section.keyword}]", where, section.argument, data.get(name))
        elif component is not None and name == "manufacturer":
            reading.compare("[Manufacturer]", where, section.argument, component.manufacturer)
        elif component is not None and name == "package":
            for parameter, values in parameters(section).items():
                reading.compare(f"[Package] {parameter}", where, values, component._pkg.get(parameter.lower()))
        elif component is not None and name == "pin":
            for line_number, line in section.body:
                words = line.split()
                if len(words) != 3:
                    raise ValueError(f"line {line_number}: unparsed [Pin] row: {line}")
                pin, signal, model = words
                if model in ("POWER", "GND"):
                    reading.skipped.append((f"[Pin] {pin} {signal} {model}", "[Component], dropped as a supply"))
                else:
                    read = component.pins.get(f"{pin}({signal})")
                    reading.compare("[Pin]", f"pin {pin}", [signal, model], [signal, read[0] if read else None])
        else:
            reading.failures.append(f"line {section.line}: pyibis-ami reads [{section.keyword}], which we do not compare")

    ours = {section.argument for section in found if section.name == "model"}
    for extra in sorted(set(models) - ours):
        reading.failures.append(f"pyibis-ami holds a [Model] {extra} that our reading does not")
    return reading


def report(path, ibis_file, version, reading, warnings, error):
    passed = not error and not warnings and not reading.failures and reading.compared
    lines = [
        "# IBIS reading",
        "",
        f"Generated by {GENERATOR}. Do not edit by hand.",
        "",
        f"The script parsed {ibis_file} with the IBIS parser of pyibis-ami {version} and compared every value that "
        "the parser read with the same value read from the text by regular expressions. Values must be equal to "
        "the printed digits, and a parse error, a warning of pyibis-ami or a line we cannot read fails the check.",
        "",
        f"Result: {'PASS' if passed else 'FAIL'}",
        "",
    ]
    if error:
        lines += ["## Error", "", error, ""]
    if warnings or reading.failures:
        lines += ["## Failures", ""]
        lines += [f"- pyibis-ami warned: {warning}" for warning in warnings]
        lines += [f"- {failure}" for failure in reading.failures]
        lines.append("")
    lines += ["## What pyibis-ami read and we compared", ""]
    if reading.compared:
        lines += ["| keyword | where | values | equal |", "|---|---|---|---|"]
        lines += [f"| {keyword} | {where} | {count} | {'yes' if equal else 'no'} |"
                  for keyword, where, count, equal in reading.compared]
    else:
        lines.append("Nothing was compared.")
    lines += ["", "## What pyibis-ami does not read", ""]
    if reading.skipped:
        lines += ["These keywords and rows of the file were passed over by pyibis-ami, so no independent parser "
                  "read them.", "", "| keyword | where |", "|---|---|"]
        lines += [f"| {keyword} | {where} |" for keyword, where in reading.skipped]
        lines.append("")
    lines += ["Its parser passes over every keyword that it does not name, and these that it names, written as "
              "it names them.", "", "| level | keywords |", "|---|---|"]
    lines += [f"| {level} | {', '.join(f'`{name}`' for name in names)} |" for level, names in everything_skipped()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return passed


class Collect(logging.Handler):
    def __init__(self):
        super().__init__(logging.WARNING)
        self.messages = []

    def emit(self, record):
        self.messages.append(record.getMessage())


def check(ibis_file, report_file):
    """Reads `ibis_file` both ways, writes the report and returns whether the check passed, with
    every failure."""
    version = importlib.metadata.version("pyibis-ami")

    # pyibis-ami logs the rules a file breaks that do not stop its parse, and we fail on them.
    collect = Collect()
    logger = logging.getLogger("pyibisami")
    logger.setLevel(logging.WARNING)
    logger.addHandler(collect)
    logger.propagate = False

    reading, error = Reading(), ""
    try:
        text = ibis_file.read_text()
        status, data = parse_ibis_file(text)
        if status != "Success!":
            error = f"pyibis-ami could not parse {ibis_file}: {status}"
        else:
            reading = compare(text, data)
    except Exception as exception:  # A crash fails the check as well, with its message in the report.
        error = f"{type(exception).__name__}: {exception}"
    finally:
        logger.removeHandler(collect)

    passed = report(report_file, ibis_file, version, reading, collect.messages, error)
    problems = ([error] if error else []) + [f"pyibis-ami warned: {message}" for message in collect.messages]
    return passed, problems + reading.failures, reading


def main():
    if len(sys.argv) != 3:
        print(f"usage: {GENERATOR} IBIS_FILE REPORT", file=sys.stderr)
        return 2
    report_file = Path(sys.argv[2])
    passed, problems, reading = check(Path(sys.argv[1]), report_file)
    print(f"{report_file}: {'PASS' if passed else 'FAIL'}, {len(reading.compared)} comparisons")
    for problem in problems:
        print(f"  {problem}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
