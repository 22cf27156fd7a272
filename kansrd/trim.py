# ----------------------------------------------------------------------------
# trim.py  loop-gain trim search over TRIM[3:0]
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

BITS = (8, 4, 2, 1)
TOP_CODE = 15


class TrimError(Exception):
    pass


@dataclass
class TrimResult:
    code: int
    searched: int
    quiet_found: bool
    range_end: bool
    probes: list = field(default_factory=list)

    def notes(self):
        lines = [f"trim probe code {code:2d}: {'quiet' if quiet else 'fired'}"
                 for code, quiet in self.probes]
        if not self.quiet_found:
            lines.append("trim: no code is quiet, code 0 returned")
        if self.range_end:
            lines.append("trim: range end reached, code 15 is quiet")
        return lines


def search(probe):
    """Binary search for the highest quiet code, then back off one code.

    probe(code) returns True when the trim noise record leaves OUT low for
    the whole probe, and False when OUT moved.
    """
    probes = []

    def ask(code):
        quiet = probe(code)
        if not isinstance(quiet, bool):
            raise TrimError(f"probe at code {code} gave {quiet!r}, not a quiet/fired result")
        probes.append((code, quiet))
        return quiet

    code = 0
    kept = False
    for bit in BITS:
        if ask(code | bit):
            code |= bit
            kept = True

    if not kept and not ask(0):
        return TrimResult(0, 0, False, False, probes)

    return TrimResult(max(code - 1, 0), code, True, code == TOP_CODE, probes)
