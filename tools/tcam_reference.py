# =============================================================================
# tcam_reference.py   Cycle reference of the Demkey pins and state
# =============================================================================
"""Cycle-level reference of Demkey used to type out bench stimulus and checks.

Cycle k holds the pin values that the macro samples at its rising edge E_k.
The controller follows the sleep, wake and admission rules of the datasheet.
"""

from dataclasses import dataclass, field, replace

WORDS = 16
BITS = 16
FULL = (1 << BITS) - 1


@dataclass(frozen=True)
class Pins:
    sleep: int = 0
    se: int = 0
    we: int = 0
    key: int = 0
    mask: int = 0
    wvalue: int = 0
    wcare: int = 0
    waddr: int = 0
    label: str = ""


@dataclass
class Outcome:
    ready: int
    match: int
    searched: bool
    written: bool
    asleep: bool


@dataclass
class TcamReference:
    value: list = field(default_factory=lambda: [0] * WORDS)
    care: list = field(default_factory=lambda: [0] * WORDS)
    sleep_q: int = 1
    waiting: int = 0
    ready: int = 0
    match: int = 0

    def load(self, entries):
        for address, (value, care) in enumerate(entries):
            self.value[address] = value & FULL
            self.care[address] = care & FULL

    def vector(self, key, mask):
        result = 0
        for address in range(WORDS):
            compared = self.care[address] & ~mask & FULL
            if (self.value[address] ^ key) & compared == 0:
                result |= 1 << address
        return result

    def step(self, pins, previous_sleep):
        # sleep_q is cleared as soon as the pin falls, so it only stops the clock
        # when the pin stays high across the edge
        stuck = previous_sleep and pins.sleep
        searched = written = False
        if stuck:
            self.waiting = self.ready = 0
        else:
            admit = self.ready and not pins.sleep
            searched = bool(admit and pins.se and not pins.we)
            written = bool(admit and pins.we)
            self.ready = int(self.waiting and not pins.sleep)
            self.waiting = int(not pins.sleep)
        self.sleep_q = pins.sleep
        if written:
            self.value[pins.waddr] = pins.wvalue & pins.wcare & FULL
            self.care[pins.waddr] = pins.wcare & FULL
        if not self.ready and not searched:
            self.match = 0
        if searched:
            self.match = self.vector(pins.key, pins.mask)
        return Outcome(self.ready, self.match, searched, written, bool(pins.sleep))


def run(cycles, entries=None):
    model = TcamReference()
    if entries:
        model.load(entries)
    outcomes, previous_sleep = [], 1
    for pins in cycles:
        outcomes.append(model.step(pins, previous_sleep))
        previous_sleep = pins.sleep
    return outcomes


def flipped(pins, **changes):
    return replace(pins, **changes)
