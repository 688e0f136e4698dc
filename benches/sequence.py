"""Cycle sequences of the macro benches, and the register file they should leave behind."""

from dataclasses import dataclass, field

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1
PERIOD_NS = 10.0

# published setup of a live word's DEAD bit falling before NULLIFY rises
DEAD_SETUP_NS = 0.5

# Published shortest NULLIFY pulse. The nullify bench's short pulse starts this much
# narrower at its source, because an input buffer can widen a pulse (by up to 35 ps in the
# nullify width bench), and the bench prints the width that reaches the pin.
NULLIFY_WIDTH_NS = 0.6
BUFFER_WIDENING_NS = 0.05


@dataclass
class Cycle:
    """One rising edge of CLK and what the macro sees at it.

    Asynchronous pins (pd, dead, nullify) take their value in the low phase
    before the edge and keep it through the cycle.  The synchronous pins are
    launched one edge earlier, a kit flip-flop's clock-to-output after it.
    """

    edge_ns: float
    we: bool = False
    # zero-write suppression: with zws high a zero word is not written
    zws: bool = False
    waddr: int = 0
    wdata: int = 0
    raddr0: int = 0
    raddr1: int = 0
    check0: bool = False
    check1: bool = False
    pd: bool = False
    dead: int = 0
    nullify: bool = False
    label: str = ""
    # zero-write cases that this cycle's write belongs to, separated by spaces
    case: str = ""
    # how long before the edge the asynchronous pins change
    async_lead_ns: float = 4.0
    # DEAD may move apart from the other asynchronous pins
    dead_lead_ns: float = None
    # NULLIFY drops this long before the edge and rises again at async_lead_ns
    nullify_drop_ns: float = None
    # NULLIFY falls again this long after it rises, within the low phase
    nullify_width_ns: float = None

    def suppressed(self):
        return self.we and self.zws and self.wdata & MASK == 0

    def dead_time(self):
        lead = self.async_lead_ns if self.dead_lead_ns is None else self.dead_lead_ns
        return self.edge_ns - lead


@dataclass
class Sequence:
    name: str
    cycles: list = field(default_factory=list)
    stop_ns: float = 0.0
    # edges (indices into cycles) that bound the supply-current window
    window: tuple = (0, 0)
    # asynchronous pins after the last cycle: (time in ns, pd, dead, nullify)
    after: tuple = None
    # supply windows once the clock has stopped, by name: (start in ns, length in ns)
    windows_ns: dict = field(default_factory=dict)
    # words held from the operating point by initial conditions, instead of written
    stored: list = None
    # edges (indices into cycles) whose supply energy is printed, by name
    energy: dict = field(default_factory=dict)


def checkerboard(word):
    return 0xAAAA if word % 2 == 0 else 0x5555


def inverse_checkerboard(word):
    return checkerboard(word) ^ MASK


def walking_one(word):
    return 1 << word


PATTERNS = (checkerboard, inverse_checkerboard, walking_one)


def expected_reads(sequence):
    """Replays writes and nullifies; returns (cycle index, port, address, word) for checked reads.

    The array starts at all zeros, because a bench clears it with the nullify
    lines while PD is high, or at the words that the bench stores.
    """
    return replay(sequence)[0]


def replay(sequence):
    """(checked reads as expected_reads gives them, the words of the register file after each cycle)."""
    memory = list(sequence.stored) if sequence.stored else [0] * WORDS
    reads = []
    after = []
    for index, cycle in enumerate(sequence.cycles):
        if cycle.nullify:
            for word in range(WORDS):
                if cycle.dead >> word & 1:
                    memory[word] = 0
        if not cycle.pd:
            for port, address, check in ((0, cycle.raddr0, cycle.check0),
                                         (1, cycle.raddr1, cycle.check1)):
                if not check:
                    continue
                if cycle.we and cycle.waddr == address:
                    raise ValueError(f"cycle {index} reads the word it writes")
                reads.append((index, port, address, memory[address]))
            if cycle.we:
                if cycle.nullify and cycle.dead >> cycle.waddr & 1:
                    raise ValueError(f"cycle {index} writes a word held by nullify")
                if not cycle.suppressed():
                    memory[cycle.waddr] = cycle.wdata & MASK
        after.append(list(memory))
    return reads, after


def _startup(period=PERIOD_NS):
    """Power-up with PD high and the first clamping edge, the array cleared by nullify."""
    return [Cycle(edge_ns=period, pd=True, dead=MASK, nullify=True, label="clear")]


def patterns(period=PERIOD_NS):
    """Checkerboard, its inverse and a walking one, each word read back on both ports.

    Operation k writes word k mod 16 of pattern k div 16.  Port 0 reads the
    word written one cycle earlier and port 1 the word written two cycles
    earlier, so the reads of one pattern overlap the writes of the next.
    The last two cycles hold WE low with WADDR on a live word and then read
    that word, which catches a write that leaks through a low WE.
    """
    cycles = _startup(period)
    writes = [(k % WORDS, PATTERNS[k // WORDS](k % WORDS)) for k in range(3 * WORDS)]
    operations = len(writes) + 3
    for k in range(operations):
        cycle = Cycle(edge_ns=period * (len(cycles) + 1), label=f"op{k}")
        if k < len(writes):
            cycle.we = True
            cycle.waddr, cycle.wdata = writes[k]
        cycle.raddr0 = writes[k - 1][0] if 1 <= k <= len(writes) else 5
        cycle.raddr1 = writes[k - 2][0] if 2 <= k <= len(writes) + 1 else 5
        if k == 0:
            cycle.raddr0, cycle.raddr1 = 3, 12
        cycle.check0 = cycle.check1 = True
        cycles.append(cycle)

    # write enable low on a live word, then read it back
    idle = cycles[-2]
    idle.we = False
    idle.waddr = 5
    idle.wdata = walking_one(5) ^ MASK
    last = cycles[-1]
    last.raddr0 = last.raddr1 = 5

    sequence = Sequence("patterns", cycles)
    # operations 2 to 31 each write checkerboard data and read it on both ports
    sequence.window = (1 + 2, 1 + 32)
    sequence.stop_ns = cycles[-1].edge_ns + period
    return sequence


def patterns_zero_writes(period=PERIOD_NS):
    """The patterns, then writes with ZWS high right after suppressed zero writes.

    After the walking one every word holds a non-zero word.  With ZWS high a zero
    write into word 3 is suppressed, and the next cycle writes a one-hot word into
    word 7 with ZWS still high: its WR_EN opens from the state that the suppressed
    write left, while ZERO falls only with WDATA's arrival.  A second pair writes
    bit 15 into word 12, then a zero goes into word 3 with ZWS low, and every word
    is read on both ports in the cycle after it is written or kept.
    """
    sequence = patterns(period)
    cycles = sequence.cycles

    def add(label, **pins):
        cycles.append(Cycle(edge_ns=period * (len(cycles) + 1), label=label, check0=True,
                            check1=True, **pins))

    add("suppressed_first", we=True, zws=True, waddr=3, wdata=0, raddr0=7, raddr1=7)
    add("after_first", we=True, zws=True, waddr=7, wdata=1, raddr0=3, raddr1=3)
    add("suppressed_second", we=True, zws=True, waddr=3, wdata=0, raddr0=7, raddr1=7)
    add("after_second", we=True, zws=True, waddr=12, wdata=1 << (BITS - 1), raddr0=3, raddr1=3)
    add("zero_written", we=True, waddr=3, wdata=0, raddr0=12, raddr1=12)
    add("zero_read", raddr0=3, raddr1=3)
    sequence.stop_ns = cycles[-1].edge_ns + period
    return sequence


def nullify(period=PERIOD_NS, rewritten=6, other=9):
    """All ones everywhere, then every word nullified alone in address order, then zero writes.

    Word 0 is nullified under fifteen 1s.  Each nullify cycle reads the word
    just nullified on port 0 and the next, still live, word on port 1.  NULLIFY
    drops between words and rises DEAD_SETUP_NS after DEAD moves, so the bit of
    the word released each cycle falls exactly the setup before it.  The last word is nullified by one pulse
    of the published shortest width, which ends before its read.  The next
    cycles mark a word dead with NULLIFY low, rewrite it with ones, and release
    it exactly the setup before NULLIFY rises for another word.  The zero-write
    cases follow (zero_writes).
    """
    cycles = _startup(period)

    def edge():
        return period * (len(cycles) + 1)

    for word in range(WORDS):
        cycles.append(Cycle(edge_ns=edge(), we=True, waddr=word, wdata=MASK,
                            raddr0=(word + 15) % WORDS, raddr1=(word + 14) % WORDS,
                            label=f"fill{word}"))
    last = WORDS - 1

    rise = 3.0
    for word in range(WORDS):
        cycles.append(Cycle(edge_ns=edge(), raddr0=word, raddr1=(word + 1) % WORDS,
                            check0=True, check1=True, dead=1 << word, nullify=True,
                            async_lead_ns=rise, dead_lead_ns=rise + DEAD_SETUP_NS,
                            nullify_drop_ns=None if word == 0 else rise + DEAD_SETUP_NS + 0.5,
                            label=f"alone{word}"))
    cycles[-1].nullify_width_ns = NULLIFY_WIDTH_NS - BUFFER_WIDENING_NS

    # released word with ones, DEAD falling exactly the setup before NULLIFY rises
    cycles.append(Cycle(edge_ns=edge(), we=True, waddr=other, wdata=MASK, raddr0=15, raddr1=14,
                        check0=True, check1=True, dead=1 << rewritten,
                        dead_lead_ns=rise + DEAD_SETUP_NS, label="mark"))
    cycles.append(Cycle(edge_ns=edge(), we=True, waddr=rewritten, wdata=MASK, raddr0=other,
                        raddr1=15, check0=True, check1=True, dead=1 << rewritten,
                        label="rewrite"))
    for port0, port1, tag in ((rewritten, other, "release"), (other, rewritten, "held")):
        cycles.append(Cycle(edge_ns=edge(), raddr0=port0, raddr1=port1, check0=True,
                            check1=True, dead=1 << other, nullify=True, async_lead_ns=rise,
                            dead_lead_ns=rise + DEAD_SETUP_NS, label=tag))

    sequence = Sequence("nullify", cycles)
    zero_writes(sequence, live=rewritten, short=last, period=period)
    sequence.stop_ns = cycles[-1].edge_ns + period
    return sequence


# the zero-write cases, each a write and the reads of its word on both ports after it
ZERO_WRITE_CASES = ("nonzero_into_nullified", "zero_into_live_kept", "zero_into_nullified",
                    "zero_after_short_pulse", "zero_into_live_cleared")


def zero_writes(sequence, live, short, fresh=4, period=PERIOD_NS):
    """Zero-write cases after the nullify cycles, where every word but live holds zero.

    With ZWS high: non-zero data into nullified word fresh, a zero into the live
    word (kept), and a zero into word short, which the shortest NULLIFY pulse
    cleared.  With ZWS low: a zero into fresh, now live (cleared).  The
    suppressed zero write and the same write with ZWS low are each preceded and
    followed by that clearing write and make the same two reads, of the live
    word's ones, so their energy windows differ only in the suppression, and in
    the rise and fall of ZWS, which are charged to the suppressed write.
    """
    cycles = sequence.cycles
    nonzero = 1 << (BITS - 1)

    def add(label, case="", **pins):
        cycles.append(Cycle(edge_ns=period * (len(cycles) + 1), label=label, case=case,
                            check0="raddr0" in pins, check1="raddr1" in pins, **pins))
        return len(cycles) - 1

    add("zero_nonzero", "nonzero_into_nullified", we=True, zws=True, waddr=fresh, wdata=nonzero,
        raddr0=9, raddr1=9)
    add("zero_live_kept", "zero_into_live_kept", we=True, zws=True, waddr=live, wdata=0,
        raddr0=fresh, raddr1=fresh)
    cleared = dict(we=True, waddr=fresh, wdata=0, raddr0=short, raddr1=short)
    add("zero_live_cleared", "zero_into_live_cleared", **cleared)
    suppressed = add("zero_suppressed", "zero_into_nullified zero_after_short_pulse", we=True,
                     zws=True, waddr=short, wdata=0, raddr0=live, raddr1=live)
    add("zero_cleared_again", **cleared)
    written = add("zero_written", we=True, waddr=short, wdata=0, raddr0=live, raddr1=live)
    add("zero_cleared_last", **cleared)
    add("zero_read", raddr0=fresh, raddr1=fresh)
    sequence.energy = {"suppressed": suppressed, "written": written}


def first_nullify_cycle(sequence):
    for index, cycle in enumerate(sequence.cycles):
        if cycle.nullify and not cycle.pd:
            return index
    raise ValueError("the sequence never asserts nullify")


def wake(period=PERIOD_NS, t_wake_ns=2.0, word=5):
    """Power-down with clamped bitlines and a stopped clock, then a read at t_wake after release."""
    cycles = _startup(period)
    data = checkerboard(word)
    cycles.append(Cycle(edge_ns=2 * period, we=True, waddr=word, wdata=data, label="write"))
    cycles.append(Cycle(edge_ns=3 * period, raddr0=word, raddr1=word, check0=True,
                        check1=True, label="before"))
    for k in range(2):
        cycles.append(Cycle(edge_ns=(4 + k) * period, pd=True, label=f"clamp{k}"))
    release_ns = 8 * period
    cycles.append(Cycle(edge_ns=release_ns + t_wake_ns, raddr0=word, raddr1=word, check0=True,
                        check1=True, async_lead_ns=t_wake_ns, label="first"))
    sequence = Sequence("wake", cycles)
    sequence.stop_ns = cycles[-1].edge_ns + period
    return sequence


def powerdown(period=PERIOD_NS, clamp_edge=True, settle_ns=100.0, window_ns=50.0):
    """Checkerboard written, the clock stopped low in idle, then PD high, one rising edge, stopped again.

    The idle windows follow the last write, with PD low. With clamp_edge False PD rises
    with the clock already stopped, which the interface forbids: the clamp never engages.
    The checkerboard is written, not held by initial conditions, because the operating
    point with every cell held went into gmin stepping and did not finish at tt_1v80_27C.
    """
    cycles = _startup(period)
    for word in range(WORDS):
        cycles.append(Cycle(edge_ns=period * (len(cycles) + 1), we=True, waddr=word,
                            wdata=checkerboard(word), label=f"write{word}"))
    idle_ns = cycles[-1].edge_ns + settle_ns
    down_edge_ns = idle_ns + 2 * window_ns + period
    sequence = Sequence("powerdown", cycles)
    if clamp_edge:
        cycles.append(Cycle(edge_ns=down_edge_ns, pd=True, label="clamp"))
    else:
        sequence.after = (down_edge_ns - 4.0, True, 0, False)
    sequence.windows_ns = {"idle": (idle_ns, window_ns),
                           "down": (down_edge_ns + settle_ns, window_ns)}
    sequence.stop_ns = down_edge_ns + settle_ns + 2 * window_ns
    return sequence


def powerdown_stopped(period=PERIOD_NS):
    return powerdown(period, clamp_edge=False)


def release_ns(sequence):
    """Time at which PD falls for the last time."""
    found = None
    for previous, cycle in zip(sequence.cycles, sequence.cycles[1:]):
        if previous.pd and not cycle.pd:
            found = cycle.edge_ns - cycle.async_lead_ns
    if found is None:
        raise ValueError(f"{sequence.name} never releases PD")
    return found


SEQUENCES = {"patterns": patterns, "nullify": nullify, "wake": wake, "powerdown": powerdown,
             "powerdown_stopped": powerdown_stopped, "patterns_zero_writes": patterns_zero_writes}
