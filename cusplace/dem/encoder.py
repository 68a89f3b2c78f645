from dataclasses import dataclass, field

import numpy as np

# Blocks in the order of the trace, each named by the unit bits it drives
BLOCKS = ("1-8", "1-4", "5-8", "1-2", "3-4", "5-6", "7-8")
SEED = 0x2B5C3D
HISTORY_BITS = 23
FEEDBACK_TAP = 18
MASK = (1 << HISTORY_BITS) - 1


def bit(value, position):
    return (value >> position) & 1


class Random:
    """The encoder's LFSR on x^23 + x^18 + 1, stepped seven bits a clock."""

    def __init__(self, seed=SEED):
        if not 0 < seed <= MASK:
            raise ValueError(f"seed {seed:#x} is not a nonzero {HISTORY_BITS}-bit value")
        self.history = seed

    def bits(self):
        return [bit(self.history, FEEDBACK_TAP - 1 - j) ^ bit(self.history, HISTORY_BITS - 1 - j)
                for j in range(len(BLOCKS))]

    def step(self):
        fresh = 0
        for value in self.bits():
            fresh = (fresh << 1) | value
        self.history = ((self.history << len(BLOCKS)) | fresh) & MASK


class SignState:
    """Running sum of s held as two flip-flops, zero and the sign when not zero."""

    def __init__(self):
        self.zero = True
        self.sign = 0

    def negative(self, random):
        return 1 - random if self.zero else 1 - self.sign

    def step(self, odd, random):
        negative = self.negative(random)
        if odd:
            self.zero = not self.zero
            self.sign = negative


@dataclass
class Cycle:
    x: int
    c: list
    s: list
    r: list


@dataclass
class Encoder:
    random: Random = field(default_factory=Random)
    states: list = field(default_factory=lambda: [SignState() for _ in BLOCKS])

    def split(self, block, x, random):
        odd = x & 1
        negative = self.states[block].negative(random)
        s = 0 if not odd else (-1 if negative else 1)
        return (x + s) // 2, (x - s) // 2, s

    def cycle(self, x):
        if not 0 <= x <= 8:
            raise ValueError(f"code {x} is outside 0 to 8")
        r = self.random.bits()
        s = [0] * len(BLOCKS)
        upper, lower, s[0] = self.split(0, x, r[0])
        pairs = [0] * 4
        pairs[0], pairs[1], s[1] = self.split(1, upper, r[1])
        pairs[2], pairs[3], s[2] = self.split(2, lower, r[2])
        c = []
        for index, pair in enumerate(pairs):
            top, bottom, s[3 + index] = self.split(3 + index, pair, r[3 + index])
            c += [top, bottom]
        for block, state in enumerate(self.states):
            state.step(s[block] != 0, r[block])
        self.random.step()
        return Cycle(x, c, s, r)


def encode(codes):
    """Unit bits of each code, one row of eight per cycle, from reset."""
    encoder = Encoder()
    return np.array([encoder.cycle(int(code)).c for code in codes], dtype=np.int8)


def run(codes):
    encoder = Encoder()
    return [encoder.cycle(int(code)) for code in codes]
