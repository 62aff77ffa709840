"""Project decks as one text for a command bench, with the sign-off header and netlist first."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = re.compile(r"/libs\.tech/|/libs\.ref/|/sky130_fd_pr/")


class DeckError(Exception):
    """A deck or a file that it includes can't be read."""


def inline(path, seen=()):
    """The deck's lines with the project's own .include files written out, kit files left as they are."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"no file {path}")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            # ngspice skips .end in an included file; inlined, it would end the deck
            if not (seen and re.fullmatch(r"\s*\.end\s*", line, re.I)):
                lines.append(line)
            continue
        name = os.path.expandvars(match[1])
        if KIT.search(name):
            lines.append(f".include {name}")
            continue
        other = (path.parent / name).resolve()
        if not other.is_file():
            raise DeckError(f"{path}: no file {other} for .include {match[1]}")
        if other not in seen:
            lines += inline(other, (*seen, path.resolve()))
    return lines


def for_signoff(path, header, netlist, folder):
    """A deck for the command bench: header and netlist first, the deck's own kit models dropped.

    The d_cosim file is linked into the run folder, since ngspice lowers the case of sim_args paths.
    """
    lines = inline(path)
    body = [line for line in lines[1:] if not re.match(r"\s*\.lib\s", line, re.I)]

    # A later .param wins in ngspice, so the deck's own defaults (vdd=1.8) would
    # override the corner. Restate the header's parameters just before .end.
    try:
        corner = [line for line in Path(header).read_text().split("\n") if re.match(r"\s*\.param\s", line, re.I)]
    except OSError as error:
        raise DeckError(f"can't read the header {header}: {error.strerror}") from None
    ends = [index for index, line in enumerate(body) if re.fullmatch(r"\s*\.end\s*", line, re.I)]
    end = ends[0] if ends else len(body)
    body = body[:end] + corner + [".end"]
    text = "\n".join(body)

    def link(match):
        target = Path(match[2])
        if not target.is_file():
            raise DeckError(f"no d_cosim file {target} (run make first)")
        place = Path(folder) / "cosim.vvp"
        if place.is_symlink() or place.exists():
            place.unlink()
        place.symlink_to(target)
        return f"{match[1]}./cosim.vvp"

    text = re.sub(r'(sim_args\s*=\s*\[\s*")([^"]+)', link, text)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{text}\n"


def netlist_lines(text):
    """A netlist's lines with continuations joined and comments dropped."""
    joined = []
    for line in text.split("\n"):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def derived(source, swaps, title, header):
    """A one-off record's deck from a sign-off bench: each swap must match exactly once in source,
    and the first line becomes title, followed by header (comment lines saying what made it)."""
    source = Path(source)
    text = source.read_text()
    for old, new in swaps.items():
        if text.count(old) != 1:
            raise DeckError(f"{old!r} is not once in {source}")
        text = text.replace(old, new)
    _, _, rest = text.partition("\n")
    return f"{title}\n{header}{rest}"
